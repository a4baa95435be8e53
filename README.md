# mellow-biquad

mellow-biquad is a hard-macro channel-select filter for the baseband of a low-IF receiver on SKY130. It is a fully differential second-order Butterworth low-pass at 1 MHz, built as an active-RC Tow-Thomas biquad in which the inverting stage of the classic three-amplifier loop is replaced by crossing the differential outputs of the second integrator. Two identical OTAs, folded cascodes with Miller-compensated second stages and a resistive-sense CMFB, do the work. A sequencer on sky130_fd_sc_hd cells powers the core down and wakes it in a fixed order. The OTA devices are sized by the inversion-level method of the charge-based MOSFET model, from the project's own sizing code (sizing/inversion.py and sizing/ota.py).

```
           1k        R1                  R4                  outp/outn
  inp/inn o--/\/\--+--/\/\--+--[ota1]--+--/\/\--+--[ota2]--+---------o  2 pF
                            | R2 || C1 |        |    C2    |
                            +----------+        +----------+
                            +------------ R3, crossed ------+
  ibias o--[bias]  vbn vcn vcp vbp vbcm
  vcm   o--[cmfb in each ota, wake clamps]
  clk, en o--[sequencer]-- pd fc clamp rst --> ready o
```

## Results

Every figure below comes from `signoff run signoff/mellow_biquad.toml` on the schematic (no layout is drawn yet), at tt (1.8 V, 25 C), ss_n40C_1v62 with resistors and capacitors high, and ff_85C_1v98 with resistors and capacitors low. The macro benches carry the sequencer as kit-cell transistors. The kit's res_high_po has no voltage coefficient in ngspice, so no HD3 figure includes poly nonlinearity.

| Row | Limit | ss | tt | ff |
| --- | --- | --- | --- | --- |
| f3db (MHz) | 0.75 to 1.25 | 0.785 | 0.958 | 1.209 |
| tone gain, 200 kHz (dB) | -0.5 to 0.5 at tt, -1 to 1 | -0.06 | -0.09 | -0.14 |
| HD3 at 0.8 Vppd, 200 kHz (dBc) | -60, stretch -70 | -119.6 | -117.3 | -115.2 |
| output noise, 1 kHz to 1 MHz, .noise estimate (uVrms) | 150 | 92.0 | 99.5 | 111.1 |
| phase margin, differential (deg) | 55 | 90.3 | 85.6 | 78.7 |
| phase margin, common mode (deg) | 55 | 75.9 | 72.8 | 69.2 |
| wake, differential within 5 mV (us) | 3 | 2.13 | 1.97 | 1.80 |
| wake, common mode within 10 mV of 0.9 V (us) | 3 | 1.00 | 1.06 | 1.01 |
| startup common-mode error (mV) | 10 | 0.48 | 3.54 | 1.76 |
| active supply current (mA) | 1.6 at tt | | 1.31 | |
| powered-down supply current (uA) | 2 at ff | | | 1.42 |
| output offset sigma, 30 seeds (mV) | 5 at tt | | 3.90 | |

The HD3 figures lie far below the budget's -74 dBc. A rerun of the tt case with reltol at 1e-5 instead of the default gave the same figure, so the simulator's tolerance does not set it. The kit's models carry no voltage coefficient for res_high_po or cap_mim_m3_1, so poly and MIM nonlinearity are not in any HD3 figure.

signoff notes that the operating points of the ac, noise, loop and offset benches converge only through ngspice's transient fallback, after gmin and source stepping fail. One operating point of the ac bench at tt, run once outside CI, converged by plain Newton iteration when the five bias lines (vbn, vcn, vcp, vbp, vbcm) were given an initial guess with .nodeset, and it matched the fallback's within 2.2 mV at an internal node of the cmfb and 60 uV at every other node, so no node floats there. The benches do not carry that initial guess yet, and the other corners and benches were not run that way.

The model of errors and noise, the sequencer's own bench and flow, the drawn OTA and the planted faults are not built yet. They stand in signoff/pending, which CI prints, so the verdict is SIGNOFF OPEN. Only a last line of SIGNOFF PASS is signed off.

![AC response at three corners](doc/ac_response.png)

## Use

The project needs `signoff`, the sign-off command installed on the build machine, as well as ngspice, xschem, Yosys and the SKY130 PDK under `$PDK_ROOT`. Python needs numpy, scipy, matplotlib and pytest.

Run the main job, a 200 kHz tone through the whole macro at the typical corner:

    make tone

Run the tests (the command that CI runs):

    make test

`make all` netlists the xschem cells, synthesises the sequencer and fits the sizing tables. `make signoff` runs every configuration in signoff/. `make records` reruns the recorded cases of the design review (doc/records.rst). `.ci/run` installs what it uses, builds everything, runs `make test`, runs `signoff run` on every configuration and prints signoff/pending. Its last run took 18 minutes on 8 cores (1107 s in a fresh clone of commit 67a46f8 with an empty HOME), most of it the macro transients; earlier runs of the same benches took from 1025 s to 1736 s.

## Layout of the project

| Folder | Content |
| --- | --- |
| cells/xschem | leaf cells: bias, ota, cmfb, rcnet, wake |
| spice | filter_core (with filter_open, the same wiring with its loops brought out for the loop bench) and mellow_biquad, hand-written SPICE |
| rtl | the sequencer in SystemVerilog and its Yosys script |
| benches | ngspice testbenches, one a figure family, and the bench fixtures |
| mellow | measurement scripts and the plot |
| sizing | the inversion-level sizing method, its device sweeps and the OTA sizing table |
| records | decks of the recorded design-review runs |
| layout | the Magic script that draws the ota with its cmfb (`make layout`), and the script that renders doc/ota_layout.png (`make layout-png`) |
| signoff | sign-off configuration, locked limits and the pending list |
| doc | design review, failures, records and datasheet |
