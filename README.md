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

Every figure below comes from `signoff run` in the run of `.ci/run` on commit 05f84c3 (a fresh clone with an empty HOME), at tt (1.8 V, 25 C), ss_n40C_1v62 with resistors and capacitors high, and ff_85C_1v98 with resistors and capacitors low. Both OTAs are the extraction of the drawn ota and the integrator network the extraction of the drawn rcnet (capacitance only), bias and wake are their schematics, and the macro benches carry the routed sequencer as kit-cell transistors. f3db is given at -40, 25 and 85 C at each corner. signoff/mellow_biquad.toml ends in SIGNOFF PASS with 35 of 35 rows and its three planted faults caught, and signoff/ota.toml in SIGNOFF PASS with DRC, LVS, its four rows and its two layout faults caught. signoff/rcnet.toml ends in SIGNOFF OPEN: DRC, LVS, its five rows of its own and its layout fault pass, and its locked f3db row, which holds at 0.786 to 1.201 MHz, stays open because signoff judges it on the schematics of bias and wake until they are drawn. The rows are signed off on the kit's combined models, which signoff loads, where res_high_po and its fixed-width devices have their voltage coefficient commented out and cap_mim_m3_1 has none, so no HD3 figure below includes poly or MIM nonlinearity. The kit's standard ngspice library loads per-device res_high_po models that carry body and end coefficients, and with them HD3 of filter_core is -83.0 dBc at worst (`make records-resistors` on the schematic network, doc/records.rst).

| Row | Limit | ss | tt | ff | From |
| --- | --- | --- | --- | --- | --- |
| f3db at -40 C (MHz) | 0.75 to 1.25 | 0.786 | 0.973 | 1.243 | extracted ota and rcnet |
| f3db at 25 C (MHz) | 0.75 to 1.25 | 0.773 | 0.957 | 1.224 | extracted ota and rcnet |
| f3db at 85 C (MHz) | 0.75 to 1.25 | 0.757 | 0.938 | 1.201 | extracted ota and rcnet |
| tone gain, 200 kHz (dB) | -0.5 to 0.5 at tt, -1 to 1 | 0.07 | 0.03 | -0.02 | extracted ota and rcnet |
| HD3 at 0.8 Vppd, 200 kHz (dBc) | -60, stretch -70 | -120.5 | -118.0 | -116.0 | extracted ota and rcnet |
| output noise, 1 kHz to 1 MHz, .noise estimate (uVrms) | 150 | 88.9 | 100.3 | 111.5 | extracted ota and rcnet |
| phase margin, differential (deg) | 55 | 90.6 | 81.9 | 74.8 | extracted ota and rcnet |
| phase margin, common mode (deg) | 55 | 74.4 | 69.1 | 63.7 | extracted ota and rcnet |
| wake, differential within 5 mV (us) | 3 | 2.13 | 1.98 | 1.80 | extracted ota and rcnet |
| wake, common mode within 10 mV of 0.9 V (us) | 3 | 0.88 | 0.95 | 0.87 | extracted ota and rcnet |
| wake, vcm pin excursion through 200 Ohm with 20 pF at the pin (mV) | 10 (own row) | 4.1 | 4.8 | 4.8 | extracted ota and rcnet |
| wake, output common-mode excursion after release (mV) | 800 (own row) | 147 | 228 | 279 | extracted ota and rcnet |
| wake, supply current in BIAS, largest one-clock mean after its first 100 ns (mA) | 1.6 (own row) | 1.46 | 1.47 | 1.47 | extracted ota and rcnet |
| wake, cmo from its RUN value at clamp release (mV) | 10 (own row) | 1.98 | 1.36 | 0.37 | extracted ota and rcnet |
| startup common-mode error (mV) | 10 | 2.33 | 0.75 | 1.32 | extracted ota and rcnet |
| active supply current (mA) | 1.6 at tt | | 1.46 | | extracted ota and rcnet |
| powered-down supply current, sequencer from the kit's cell netlists (uA) | 2 at ff | | | 0.30 | extracted ota and rcnet |
| output offset sigma, 30 seeds (mV) | 5 at tt | | 3.65 | | extracted ota and rcnet |
| output common-mode error, every one of 30 seeds (mV) | 10 at tt (own row) | | 6.12 | | extracted ota and rcnet |
| operating points by plain Newton: ac, noise, loop, offset (1 = yes) | 1 at every point and seed (own rows) | 1 | 1 | 1 | extracted ota and rcnet |
| model HD3 against transistor HD3 (dB) | 3 at tt | | 1.44 | | model |
| model output noise against transistor noise (dB) | 1 at tt (own row) | | 0.001 | | model |
| peak SNDR (dB) | stretch 70 at tt | | 78.7 | | model |
| sequencer bench, failed checks and unknown outputs | 0 | | 0 and 0 | | RTL, Icarus |
| sequencer worst slack at its slow and fast corners (ns) | 0 | | 0.19 | | routed sequencer |
| sequencer routing, antenna and unrouted-net violations | 0 | | 0 | | routed sequencer |

Without the 20 pF at the vcm pin, the pin moves by more than its row's 10 mV at the clamps' release. The kit's cell netlists, from which the benches read the sequencer, carry no junction or wiring capacitance, so the switching of the clock gate, most of the powered-down current, is understated.

At ff, 85 C and 1.62 V, the one crossing held in CI, f3db is 1.201 MHz and the phase margins are 74.3 and 63.5 degrees. f3db keeps 7 kHz of margin at each end of its range (0.757 MHz at ss and 85 C, 1.243 MHz at ff and -40 C), against 10 and 15 kHz with the schematic network. The HD3 figures lie far below the budget's -74 dBc, and the simulator's tolerance does not set them (the model's floor record moved the transistor figure by 0.001 dB at reltol 1e-6, doc/records.rst). The full table with least, typical and greatest figures is in doc/datasheet.rst.

The model of errors and noise (doc/model.rst) is the command bench `model`, which runs at tt. From block runs of the drawn ota it gives -116.59 dBc of HD3 against -118.03 dBc from its own transient of filter_core, f3db 0.9566 MHz (filter_core 0.9572 MHz), 100.31 uVrms of output noise (100.33 uVrms), a peak SNDR of 78.7 dB and two-tone IM3 of -104.6 dBc. The planted circuit fault bias_mn1_decade, a reference mirror device drawn ten times too wide, moves the model's GBW and noise and is caught by the noise row (136.9 to 206.3 uVrms).

The drawn ota with its cmfb passes DRC and LVS and holds its rows under `signoff run signoff/ota.toml`: 286 x 84 um (24,028 um2), 2,870 fF of extracted wiring, and a common-mode phase margin of 63.8 to 74.6 degrees over the three corners as an integrator with the filter's resistors, capacitors and load. Every matched group is common-centroid about the cell's axis with dummies at its ends, so the project's matching bench reads every centroid offset as 0 um from the GDS, and the largest p/n difference of a differential net's wiring is 1.26% in total and 1.40% to any one net (limits 0.1 um and 2%). The drawn rcnet, 210 x 226 um (47,477 um2), gives the same bench 0 um, 0.58% and 1.71%, its elements' p/n mismatch from the extracted port admittances is 0.014% at worst (limit 0.1%), and its worst summing node has 96.7 fF of wiring against the budget of 100 fF (doc/layout.rst). In BIAS each OTA's driver is diode-connected, and an lvt switch on clamp holds each cmfb's sense node at vcm, so the common-mode loop is open and cmo holds its RUN value until the clamps release. The fast charge of the vbp line switches in a diode of twice the reference's width beside its extra 80 uA, so the line slews three times faster and stops at its own level, and it ends 300 ns before the clamps release. In power-down no device holds the fold nodes at vdd, so the lvt fold cascodes no longer carry the whole supply, and the powered-down current at ff fell from 1.48 uA to the 0.30 uA of the table.

The integrator network's resistors are strings of one 0.69 x 3.52 um res_high_po unit, four in parallel for R1, R3 and R4, and R2 is six 5.73 x 29.68 um strips a half, so the kit's combined and per-device models agree within 0.58% on each unit at tt (records/resistors.toml, signoff sim on commit 05f84c3, extracted rcnet) and Q rises with heat where f0 falls (design review D8).

The sequencer is placed and routed by the stock OpenROAD flow (flow/run_flow.sh, `make seq`) on a 47 x 47 um die, 62 cells and 25 tap cells with 704 um2 in all. Its worst slack, 0.19 ns, is a hold path at the fast corner. Every flop resets to 0, so a reset too weak to set a flop while the supply ramps cannot leave a late state. Its RTL passes 290,769 checks in Icarus against a behavioural model of the sequence, and the planted logic fault, which closes the clock gate on the RUN code alone, fails 280 of them.

The crossings of the specification's ranges, 30-seed mismatch of f3db, both phase margins and the wake, the sequencer's start-up from every state code, a late reference and the per-device resistor models are recorded in doc/records.rst, which says which of them predate the present circuit. Every operating point of the ac, noise, loop and offset benches converges by plain Newton iteration, with no gmin stepping, source stepping or transient fallback, from the guesses in filter_open (spice/filter_core.spice), whose reason stands beside them: with no guess, ngspice's iteration runs to hundreds of volts where a transistor current source meets a transistor that it has turned off (design review C3, doc/failures.rst). Each bench's log is read by mellow.measure.opcheck for the op_newton rows.

signoff/pending, which CI prints, lists what is not met or not built, with the reasons in doc/failures.rst and doc/records.rst:

- f3db misses its row where the passives cross the transistors (1.269 to 1.313 MHz with slow transistors and the passives low, 0.716 to 0.742 MHz with fast transistors and the passives high), which these corners were expected to do untrimmed.
- With en high through a 10 us or 100 us supply ramp, ready rises 1.5 us or 15.6 us before the output is valid, because nothing in the macro senses the supply (design review R4).
- With en high and ibias arriving 1 us after a 1 us supply ramp, ready rises 0.87 us before the output is valid, because nothing in the macro senses the reference (design review D3).
- With the kit's per-device resistor models, which signoff does not load, f3db is 0.691 to 0.707 MHz at ss and 1.327 to 1.360 MHz at ff.
- rcnet's locked f3db row is judged on the schematics of bias and wake until they are drawn.
- bias and wake are not drawn, and the macro is not assembled, so their configurations, which include the locked limits copied into signoff/, do not exist yet.

Only a last line of SIGNOFF PASS is signed off.

![AC response at the three corners, each at -40, 25 and 85 C, drawn by `make plots` from the ac runs of a signoff run](doc/ac_response.png)

![The drawn ota with its cmfb, rendered by `make layout-png`](doc/ota_layout.png)

![The drawn integrator network, rendered by `make layout-png`](doc/rcnet_layout.png)

![SNDR of a 200 kHz tone against output level, from the model at tt, drawn by `make model-plots` after `make model`](doc/model_sndr.png)

## Use

The project needs `signoff`, the sign-off command installed on the build machine, as well as ngspice, xschem, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Python needs numpy, scipy, matplotlib and pytest.

Run the main job, a 200 kHz tone through the whole macro at the typical corner:

    make tone

With everything built it takes 5 minutes on one core (`time make tone` on commit f2b115f, 5 min 2 s on an idle machine), down from 475 s before the macro decks were made cheaper.

Run the tests (the command that CI runs):

    make test

`make all` netlists the xschem cells, synthesises, places and routes the sequencer, fits the sizing tables and draws the ota and rcnet (`make layout`, into build/layout). `make model` runs the model bench at tt into build/sim/model_tt, and `make model-plots` draws doc/model_sndr.png and doc/model_im3.png from it. `make seq-bench` compiles and runs the sequencer's testbench and prints its two counts. `make signoff` runs every configuration in signoff/. `make records` reruns the recorded cases of the design review, the crossings and the mismatch runs, and `make records-resistors` records f3db and HD3 with the kit's per-device resistor models (doc/records.rst). `.ci/run` installs what it uses, builds everything, runs `make test`, runs `signoff run` on every configuration side by side and prints signoff/pending. Its last run took 33 minutes on 8 cores (1969 s in a fresh clone of commit d3b0693 with an empty HOME, against 1513 s on commit 05f84c3 with the same circuits), over the 30 minutes aimed at. Most of it is the macro's fourteen transients with the extracted ota and rcnet, which ran in two waves of seven at about 611 to 1021 s each, from the times of the first and last files in their run folders. The sequencer's flow takes 65 to 70 s of the build on two threads, and the model bench about 2.5 minutes at tt. With the flow's default of every core, its global placement alone took 24 s, against 1 s on one or two threads.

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
| layout | the Magic scripts that draw the ota with its cmfb and rcnet (`make layout`), and the script that renders doc/ota_layout.png and doc/rcnet_layout.png (`make layout-png`) |
| signoff | the sign-off configurations (the macro, the drawn ota and the drawn rcnet), the locked limits and the pending list |
| tests | tests of the measurement scripts and the sizing code, their cases, and the planted faults (tests/faults) |
| doc | design review, failures, records and datasheet |
