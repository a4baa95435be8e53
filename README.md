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

Every figure below comes from `signoff run signoff/mellow_biquad.toml` in the run of `.ci/run` on commit daf45f9 (a fresh clone with an empty HOME), at tt (1.8 V, 25 C), ss_n40C_1v62 with resistors and capacitors high, and ff_85C_1v98 with resistors and capacitors low. Both OTAs are the extraction of the drawn ota (capacitance only), every other block is its schematic, and the macro benches carry the sequencer as kit-cell transistors. f3db is given at -40, 25 and 85 C at each corner. In this kit's ngspice models res_high_po and its fixed-width devices have their voltage coefficient commented out, and cap_mim_m3_1 has none, so no HD3 figure includes poly or MIM nonlinearity.

| Row | Limit | ss | tt | ff |
| --- | --- | --- | --- | --- |
| f3db at -40 C (MHz) | 0.75 to 1.25 | 0.781 | 0.962 | 1.219 |
| f3db at 25 C (MHz) | 0.75 to 1.25 | 0.775 | 0.956 | 1.211 |
| f3db at 85 C (MHz) | 0.75 to 1.25 | 0.768 | 0.947 | 1.200 |
| tone gain, 200 kHz (dB) | -0.5 to 0.5 at tt, -1 to 1 | -0.08 | -0.09 | -0.12 |
| HD3 at 0.8 Vppd, 200 kHz (dBc) | -60, stretch -70 | -122.3 | -119.2 | -117.1 |
| output noise, 1 kHz to 1 MHz, .noise estimate (uVrms) | 150 | 87.7 | 99.3 | 110.5 |
| phase margin, differential (deg) | 55 | 90.5 | 82.7 | 76.1 |
| phase margin, common mode (deg) | 55 | 73.6 | 68.7 | 63.6 |
| wake, differential within 5 mV (us) | 3 | 2.08 | 1.97 | 1.81 |
| wake, common mode within 10 mV of 0.9 V (us) | 3 | 1.18 | 1.09 | 1.05 |
| wake, vcm pin excursion (mV) | 10 (own row) | 5.0 | 5.2 | 5.0 |
| wake, output common-mode excursion after release (mV) | 800 (own row) | 717 | 821 | 866, pending |
| startup common-mode error (mV) | 10 | 1.67 | 0.31 | 1.50 |
| active supply current (mA) | 1.6 at tt | | 1.34 | |
| powered-down supply current (uA) | 2 at ff | | | 1.49 |
| output offset sigma, 30 seeds (mV) | 5 at tt | | 3.11 | |
| output common-mode error, every one of 30 seeds (mV) | 10 at tt (own row) | | 5.39 | |

At ff, 85 C and 1.62 V, the one crossing held in CI, f3db is 1.201 MHz and the phase margins are 75.1 and 62.8 degrees. The HD3 figures lie far below the budget's -74 dBc, and the simulator's tolerance does not set them (a tt rerun at reltol 1e-5 gave the same figure in the first landing).

The drawn ota with its cmfb passes DRC and LVS and holds its own row under `signoff run signoff/ota.toml`: 23,372 um2, 1,974 fF of extracted wiring, and a common-mode phase margin of 63.4 to 73.5 degrees over the three corners as an integrator with the filter's resistors, capacitors and load.

The crossings of the specification's ranges and 30-seed mismatch of f3db, both phase margins and the wake are recorded in doc/records.rst. f3db misses its row where the passives cross the transistors (1.268 to 1.286 MHz with slow transistors and the passives low, 0.727 to 0.741 MHz with fast transistors and the passives high), which these corners were expected to do untrimmed. That miss stands in signoff/pending, as does the output common mode's excursion just after the clamps release (row wake_release, 865 mV at ff against 800 mV), with the reasons in doc/failures.rst.

The operating points of the core benches converge through gmin or source stepping, and the loop bench's at tt and at ff -40 C through ngspice's transient fallback, not by plain Newton iteration (design review C3, listed in signoff/pending).

The sequencer is placed and routed by the stock OpenROAD flow (flow/run_flow.sh, `make seq`) on a 47 x 47 um die, 62 cells and 25 tap cells with 707 um2 in all. At the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5% derate its worst slack is 0.21 ns, a hold path at the fast corner, with no routing, antenna or unrouted-net violation (seq_flow bench through `signoff sim`, extracted wiring of the routed design). The macro benches now carry the routed netlist, clock tree and buffers included. On it the wake bench at tt gave 1.974 us for the differential output and 1.088 us for the common mode, and the supply bench at ff 1.495 uA powered down, against 1.974 us, 1.094 us and 1.493 uA on the synthesised netlist (`signoff sim` of each bench at that corner, extracted ota).

The model of errors and noise (doc/model.rst) is the command bench `model`, which runs at tt. It was run on its own with `signoff sim signoff/mellow_biquad.toml model --corner tt` on commit 90038bc, in 2 min 22 s on one core, with the extracted ota and the other blocks from their schematics. Its HD3 at the hd3 bench's tone and level is -117.92 dBc against -119.33 dBc from its own transient of filter_core, 1.40 dB apart against the row's 3 dB. Its f3db is 0.9553 MHz (filter_core 0.9559 MHz), its output noise 99.32 uVrms (99.34 uVrms), its peak SNDR 78.8 dB at 2.54 Vppd against the stretch row's 70 dB, and its two-tone IM3 -105.2 dBc. The planted circuit fault that moves the model's figures is bias_mn1_decade.

The sequencer's RTL is checked in Icarus against a behavioural model of its sequence (rows seq_bench and seq_reset). `signoff sim signoff/mellow_biquad.toml seq_bench` gave 0 failed checks of 290,769 and 0 unknown outputs, and the planted logic fault, which closes the clock gate on the RUN code alone, is caught by 272 failed checks. The model of errors and noise, the sequencer's flow and the planted fault of the model are not built yet. They stand in signoff/pending, which CI prints, so the verdict is SIGNOFF OPEN. Only a last line of SIGNOFF PASS is signed off.

![AC response at the three corners, each at -40, 25 and 85 C, drawn by `make plots` from the ac runs of a signoff run](doc/ac_response.png)

![The drawn ota with its cmfb, rendered by `make layout-png`](doc/ota_layout.png)

![SNDR of a 200 kHz tone against output level, from the model at tt, drawn by `make model-plots` after `make model`](doc/model_sndr.png)

## Use

The project needs `signoff`, the sign-off command installed on the build machine, as well as ngspice, xschem, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Python needs numpy, scipy, matplotlib and pytest.

Run the main job, a 200 kHz tone through the whole macro at the typical corner:

    make tone

Run the tests (the command that CI runs):

    make test

`make all` netlists the xschem cells, synthesises, places and routes the sequencer, fits the sizing tables and draws the ota (`make layout`, into build/layout). `make model` runs the model bench at tt into build/sim/model_tt, and `make model-plots` draws doc/model_sndr.png and doc/model_im3.png from it. `make seq-bench` compiles and runs the sequencer's testbench and prints its two counts. `make signoff` runs every configuration in signoff/. `make records` reruns the recorded cases of the design review, the crossings and the mismatch runs (doc/records.rst). `.ci/run` installs what it uses, builds everything, runs `make test`, runs `signoff run` on both configurations side by side and prints signoff/pending. Its last run took 12 minutes on 8 cores (723 s in a fresh clone of commit daf45f9 with an empty HOME), most of it the macro transients with the extracted ota. The run before it, on commit e976382 with the supply bench at trtol 0.2, took 661 s. The sequencer's flow, added since, takes 65 to 70 s of the build on two threads (`make seq` in a fresh clone with an empty HOME). With the flow's default of every core, its global placement alone took 24 s, against 1 s on one or two threads.

## Layout of the project

| Folder | Content |
| --- | --- |
| cells/xschem | leaf cells: bias, ota, cmfb, rcnet, wake |
| spice | filter_core (with filter_open, the same wiring with its loops brought out for the loop bench) and mellow_biquad, hand-written SPICE |
| rtl | the sequencer in SystemVerilog and its Yosys script, and in rtl/tb its Icarus testbench and the behavioural model that it checks against |
| flow | the sequencer's OpenROAD flow: configuration, constraints, run script and the script of the seq_flow bench |
| benches | ngspice testbenches, one a figure family, the model's block decks (benches/model) and the bench fixtures |
| mellow | measurement scripts, the model of errors and noise (mellow/model) and the plots |
| sizing | the inversion-level sizing method, its device sweeps and the OTA sizing table |
| records | decks of the recorded design-review runs, and the crossing and mismatch configurations |
| layout | the Magic script that draws the ota with its cmfb (`make layout`), and the script that renders doc/ota_layout.png (`make layout-png`) |
| signoff | the two sign-off configurations (the macro, and the drawn ota), the locked limits and the pending list |
| tests | tests of the measurement scripts and the sizing code, their cases, and the planted faults (tests/faults) |
| doc | design review, failures, records and datasheet |
