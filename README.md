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

Every figure below comes from `signoff run signoff/mellow_biquad.toml` in CI, at tt (1.8 V, 25 C), ss_n40C_1v62 with resistors and capacitors high, and ff_85C_1v98 with resistors and capacitors low. Both OTAs are the extraction of the drawn ota (capacitance only), every other block is its schematic, and the macro benches carry the sequencer as kit-cell transistors. f3db is given at -40, 25 and 85 C at each corner. In this kit's ngspice models res_high_po and its fixed-width devices have their voltage coefficient commented out, and cap_mim_m3_1 has none, so no HD3 figure includes poly or MIM nonlinearity.

RESULTS_TABLE

The drawn ota with its cmfb passes DRC and LVS and holds its own row under `signoff run signoff/ota.toml`: OTA_LINE

The crossings of the specification's ranges and 30-seed mismatch of f3db, both phase margins and the wake are recorded in doc/records.rst. f3db misses its row where the passives cross the transistors (1.268 to 1.286 MHz with slow transistors and the passives low, 0.727 to 0.741 MHz with fast transistors and the passives high), which these corners were expected to do untrimmed. That miss stands in signoff/pending, as does the output common mode's excursion just after the clamps release (row wake_release, 865 mV at ff against 800 mV), with the reasons in doc/failures.rst.

The operating points of the core benches converge through gmin or source stepping, and the loop bench's at tt and at ff -40 C through ngspice's transient fallback, not by plain Newton iteration (design review C3, listed in signoff/pending).

The model of errors and noise, the sequencer's own bench and flow, and the planted faults of the model and the logic are not built yet. They stand in signoff/pending, which CI prints, so the verdict is SIGNOFF OPEN. Only a last line of SIGNOFF PASS is signed off.

![AC response at three corners](doc/ac_response.png)

![The drawn ota with its cmfb](doc/ota_layout.png)

## Use

The project needs `signoff`, the sign-off command installed on the build machine, as well as ngspice, xschem, Yosys, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Python needs numpy, scipy, matplotlib and pytest.

Run the main job, a 200 kHz tone through the whole macro at the typical corner:

    make tone

Run the tests (the command that CI runs):

    make test

`make all` netlists the xschem cells, synthesises the sequencer, fits the sizing tables and draws the ota (`make layout`, into build/layout). `make signoff` runs every configuration in signoff/. `make records` reruns the recorded cases of the design review, the crossings and the mismatch runs (doc/records.rst). `.ci/run` installs what it uses, builds everything, runs `make test`, runs `signoff run` on both configurations side by side and prints signoff/pending. CI_TIME

## Layout of the project

| Folder | Content |
| --- | --- |
| cells/xschem | leaf cells: bias, ota, cmfb, rcnet, wake |
| spice | filter_core (with filter_open, the same wiring with its loops brought out for the loop bench) and mellow_biquad, hand-written SPICE |
| rtl | the sequencer in SystemVerilog and its Yosys script |
| benches | ngspice testbenches, one a figure family, and the bench fixtures |
| mellow | measurement scripts and the plot |
| sizing | the inversion-level sizing method, its device sweeps and the OTA sizing table |
| records | decks of the recorded design-review runs, and the crossing and mismatch configurations |
| layout | the Magic script that draws the ota with its cmfb (`make layout`), and the script that renders doc/ota_layout.png (`make layout-png`) |
| signoff | the two sign-off configurations (the macro, and the drawn ota), the locked limits and the pending list |
| tests | tests of the measurement scripts and the sizing code, their cases, and the planted faults (tests/faults) |
| doc | design review, failures, records and datasheet |
