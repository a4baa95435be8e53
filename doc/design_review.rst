Design review
=============

The plan was reviewed against the specification and the locked limits before any circuit existed, and a second review of the plan added case S1. Every case below held for the plan and changed it. The last column names the run or test that covers the case, and whether that run is in CI or recorded once.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Finite GBW lowers the loaded w0 by about 4%, so a filter centred on its RC value misses 0.75 MHz at the slow corner
     - blocks f3db
     - Resistors centre the loaded filter near 0.955 MHz at tt, integrator resistors are 0.35 um wide, C1 and C2 are 70.56 um plates (see C1)
     - ac bench at tt, ss and ff in CI, each at -40, 25 and 85 C. The crossings are recorded by ``make -f mk/records.mk records-crossings`` (doc/records.rst), where those of passives against transistors miss and are listed.
   * - R2
     - The cmfb sits inside the ota, so a probe at the ota pins sees no common-mode crossover
     - blocks pm_cm
     - The ota has separate pins cmo and cmi, tied together in filter_core, and the loop bench breaks the loop there
     - loop bench in CI, which fails when a loop has no crossover
   * - R3
     - A clock gate ahead of the synchroniser never lets a rising en through
     - blocks wake, tone, hd3
     - The gate enable is en AND NOT running, and the gate is the only load on clk
     - wake, tone and hd3 benches in CI, with the sequencer as kit-cell transistors. The sequencer's Icarus bench (seq_bench, in CI) counts gated clock edges in RUN and with en low.
   * - R4
     - A supply ramp with en high gives no reset, and a macro stuck in OFF passes the startup row
     - blocks startup as a check
     - Every state code reaches RUN in order, a RUN whose outputs are not the RUN outputs restarts from OFF, and the startup figure is printed only after ready rose in time and the differential output carries its input
     - startup bench in CI (1 us ramp). The sequencer's Icarus bench (seq_bench, in CI) deposits every code of the state register, with every value of the output and synchroniser flops and a count of zero or all ones, under en high, and requires each to reach RUN in order and a consistent RUN to stay. At transistor level and tt, every state code forced with vdd up reaches RUN in order and a consistent RUN stays (``make -f mk/records.mk records-forced``). The 10 us and 100 us ramps wake the macro, but ready rises 1.5 us and 15.6 us before the differential output is valid, so both miss (``records-startup``, doc/records.rst). Other corners are not run.
   * - R5
     - With all outputs low both input pairs are off and the fold sources out-push the sinks, a second stable state
     - blocks startup and wake
     - cmo steers the whole fold-sink current, and the fold source carries more than the input-pair tail, so the sinks can take twice their nominal current
     - recorded DC sweep of output common mode with the loop broken (doc/records.rst), and the startup bench
   * - R6
     - Driver gates float in power-down and ibias keeps flowing
     - blocks idd_pd
     - pd pulls the driver gates and cmi to vss, the bias lines to their off rails, and opens the ibias pin
     - supply bench at ff_85C_1v98 in CI
   * - R7
     - Anything ahead of the clock gate costs more than the power-down budget
     - costs margin
     - One dlclkp_1 is the only load on clk, with no port or tree buffer
     - supply bench on the routed netlist, whose clock tree sits behind the gate
   * - R8
     - The loop gain at 3f is about 33 dB, not GBW/f, so a model that divides by A(3f) reads 5 dB optimistic
     - costs HD3 margin
     - Second stage budgeted at -41 dBc open loop, and the model is to solve the network's nodal equations
     - hd3 bench in CI, and the model bench in CI at tt, which solves the half circuit's nodal equations with each OTA's two stages and compares its HD3 with a transient of filter_core (1.4 dB apart at tt, doc/model.rst). tests/test_model.py checks the network against the closed form with ideal and with finite-gain OTAs.
   * - R9
     - The second-pole budget left out the driver's own capacitance
     - pm_diff at risk
     - The driver runs at fT above 1 GHz, and a nulling resistor moves the Miller zero into the left half-plane
     - loop bench at three corners in CI
   * - R10
     - ready rose before the output was usable
     - minor
     - SETTLE state of 28 cycles before ready
     - wake bench in CI, which also prints the time of ready
   * - R11
     - A plain nfet_01v8 switch barely conducts at 0.9 V when cold
     - minor
     - Clamps and resets are transmission gates of lvt devices
     - recorded DC sweep of switch resistance at ss, -40 C, 1.62 V (doc/records.rst)
   * - R12
     - CI time depends on spreading the macro transients
     - minor
     - Runs are spread over the cores by signoff, macro transients are kept to 10 us, use KLU with trtol=0.2 (supply 0.1) and a 10 ns step limit, and the two configurations run side by side (P4)
     - the CI log's time in README.md. The four planted faults aim at short runs: rcnet_c2_decimal at the ac bench (row f3db), bias_mn1_decade at the noise bench (row noise), sequencer_gate_code at the sequencer's Icarus bench (row seq_bench) and layout_miller_bypass at the drawn ota's LVS.
   * - S1
     - hd3_error_db and cm_error_mv have only an upper limit, so a model 5 dB optimistic or an output common mode stuck at 0.1 V would pass
     - blocks two rows as checks
     - cm_error_mv is an absolute value, printed only when the settled differential output also matches the 200 mV input within 10 mV. hd3_error_db must be the magnitude of model minus transistor HD3
     - startup measurement tests with errors of both signs and a stuck differential output. The model bench prints hd3_error_db as the magnitude of model minus transistor HD3, and model_hd3_dbc and transistor_hd3_dbc beside it.

Review of the first landing
---------------------------

The landed filter was run again and its waveforms were read, which found the cases C1 to C7. A reading of the repair plan against the requirements then found P1 to P4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the f3db row at -40, 25 and 85 C the ac bench gave 0.739 MHz at ss with the passives high at 85 C and 1.281 MHz at ff with them low at -40 C
     - blocks f3db
     - Integrator resistors of 0.35 um. R3 and R4 are four parallel strings of 32 segments, whose ends do not drift in the kit's model and hold a third of their value, and R2 is four strings of four long strips, so Q rises with heat where f0 falls. The four strings keep the f3db sigma under mismatch at 0.44% (doc/failures.rst, doc/records.rst)
     - ac bench at the nine points in CI. Crossings recorded in doc/records.rst.
   * - C2
     - The output stages overpowered the wake clamps, drove the outputs to 1.4 V and then to the low state of R5, and pulled the vcm pin with them
     - blocks wake as a check
     - In power-down the driver gates are pulled low and the loads are off. In BIAS each driver is diode-connected through two series switches (clamp, pd_b), so the loads run into their own drivers and not through the clamps, and the driver gates sit at their operating point when the clamps release. The clamps reach the vcm pin through 50 kOhm with 3.6 pF on their side. Headers that held the loads off in BIAS left a spike of up to 866 mV at release and were removed (failure notes).
     - wake bench in CI with the rows wake_vcm_pin (10 mV) and wake_release (800 mV, which an output common mode in the low state would exceed): 5.7 to 6.7 mV and at most 541 mV at ff in the runs of the fourth attempt
   * - C3
     - The core benches' operating points converged only through gmin stepping, source stepping or the transient fallback
     - costs run time, hides weak states
     - No degenerate state: a trace of ngspice's Newton iteration showed steps of hundreds of volts to 55 kV at nodes where a transistor current source meets a transistor that the iteration has turned off (the self-cascoded diodes, cascode sources, folded branches), which the transistors' limiting does not bound. A .nodeset in filter_open puts the signal nets, gate lines and driver gates at their typical values and the pmos-side lines at their drop below vdd, with the reason beside it, and leaves the nodes inside stacks free. The ibias pass switch is lvt and twice as wide, which removed a starved reference at ss and -40 C (failure notes)
     - rows op_newton_ac, op_newton_noise, op_newton_loop, op_newton_offset and op_newton_ff_1v62 and op_newton_loop_ff_1v62 in CI, from each bench's ngspice log (mellow.measure.opcheck); crossings run once with signoff sim on records/crossings.toml
   * - C4
     - The schematics used the generic res_high_po where the layout extracts the fixed-width devices
     - LVS and simulation differ
     - Every res_high_po of 0.35 or 1.41 um is the fixed-width device. In this kit's ngspice models the fixed-width devices call the generic model, whose voltage coefficient is commented out, so no HD3 figure includes poly nonlinearity.
     - LVS of the drawn ota in CI (signoff/ota.toml)
   * - C5
     - The output common mode had a sigma of 10.3 mV over the 30 seeds at tt, and 3.5 mV of systematic error
     - blocks wake and startup under mismatch
     - The error amplifier's pair runs at gm/ID near 20 with 144 um2 per device (96 x 1.5 um), the pmos mirror is 1:1, and a lag in the sense network holds the common-mode crossover near 9 MHz
     - offset bench in CI with the row offset_cm, every one of 30 seeds within 10 mV
   * - C6
     - bias, rcnet and wake carried no reason beside each size
     - minor
     - Every device of the three cells has its reason beside it
     - the schematics
   * - C7
     - The sizing method lived in two folders
     - minor
     - sizing/inversion.py holds the method beside the sweeps and the OTA table
     - ``make test``
   * - P1
     - A circuit fault patched into ota.sch changes nothing once the ota has its layout key
     - blocks a fault as a check
     - Both circuit faults are in cells that are not drawn and aim at rows that pass: a slipped decimal in rcnet's C2 fails f3db, and a reference mirror device drawn ten times too wide in bias moves the OTAs' currents, the model's GBW and noise, and fails noise
     - the faults rcnet_c2_decimal and bias_mn1_decade in signoff/mellow_biquad.toml
   * - P2
     - Holding only the drivers off lets the loads push about 200 uA per output through the clamps into vcm
     - blocks the C2 repair
     - In BIAS each driver is diode-connected, so the loads run into their own drivers and the clamps carry only what 50 kOhm passes from the vcm pin (the load headers that first held the loads off are gone, see C2)
     - wake bench in CI, row wake_vcm_pin
   * - P3
     - A crossing added as a corner of the signed-off configuration puts every locked row on it
     - costs CI time, blocks f3db for good
     - Crossings run from records/crossings.toml, outside signoff/, and fast and hot at 1.62 V joins CI as a row at that corner
     - ``make -f mk/records.mk records-crossings``
   * - P4
     - The extracted OTA, the drawn-block configuration and the faults take CI past 30 minutes while every macro deck holds a 0.1 ns step
     - costs CI time
     - Cheaper macro decks, and the two configurations run side by side in .ci/run
     - the CI log's time, in README.md
   * - P5
     - An .ic on a flop's storage node does not survive a supply held at 0 V, so forcing state codes during the supply ramp tests one state
     - blocks R4 as a check
     - Each state code is forced with vdd, vcm and en already at their levels at t = 0, and a RUN code with RUN outputs counts as a consistent RUN
     - ``make -f mk/records.mk records-forced`` at tt (doc/records.rst): every code reaches RUN in order and the consistent RUN stays

Review of the second and third landings
---------------------------------------

The landed macro was signed off again in a fresh clone, and its netlists, layout and waveforms were read beside one operating-point run, one transient and a few model runs, which found D1 to D8, and later runs of the landed macro D9. D4 is met by the redrawn ota and the drawn rcnet, whose matching rows pass in CI on commit 05f84c3. rcnet's own configuration stays open on its f3db row until bias and wake are drawn. D5 is open: its records are rerun once every block is extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Through BIAS the fast charge held vbp at the 120 uA level, so every pmos copy carried about three times its current (4.1 to 4.3 mA static), and with each driver diode-connected the common-mode loop's sign inverted and cmo latched at 1.06 to 1.25 V. fc and clamp fell on the same clock edge
     - blocks wake as a check, costs supply current
     - A switched pmos diode of twice MP1 (MF3, MF4) carries the fast charge's 80 uA, so vbp stops at its own level. fc is high for the first 6 of the 12 BIAS cycles, 300 ns before the clamps release. An lvt switch on clamp (cmfb M9) holds the sense node vs at vcm while the clamps hold, so cmo and cmi sit at their RUN value with the loop open
     - wake bench in CI at three corners: rows wake_idd_bias (largest one-clock mean of the supply current after the first 100 ns of BIAS, at most 1.6 mA) and wake_cmo (cmo's distance from its RUN value at release, at most 10 mV), beside wake_diff, wake_cm, wake_vcm_pin and wake_release: 1.45 to 1.47 mA and 0.87 to 2.7 mV in the CI run on commit 03bca23, against 4.1 to 4.4 mA and 250 to 813 mV before. seq_bench checks fc against the behavioural model
   * - D2
     - In power-down M10A/B held the fold nodes at vdd and M8A/B the driver gates at vss, so the lvt cascodes M3A/B leaked 1.165 uA at ff, 85 C
     - costs idd_pd margin
     - M10A/B removed
     - supply bench at ff_85C_1v98 in CI (row idd_pd, 0.30 uA in the CI run on commit 03bca23 against 1.48 uA before), and the wake rows
   * - D3
     - The startup bench held the reference's supply and the clk and en drivers at full supply from t = 0, so a late reference was never seen
     - hides a start-up miss
     - vbench and vdrv ramp with vdd in the startup bench and in the 10 us and 100 us decks. A record starts the reference 1 us after the ramp
     - startup bench in CI at three corners (rows startup and startup_diff), and ``make records-startup-late`` at tt, which misses (listed in signoff/pending as startup_late_ref, doc/records.rst)
   * - D4
     - The ota's matched mirrors are not common-centroid, vdd enters the cell at one end, each differential pair runs its halves on two metals, the p row has no dummies and the pins lie inside the routing channel
     - costs offset and symmetry, unchecked
     - Each row of the ota is drawn as the mirror image of its left half about the cell's axis, so M1 to M7 run A B | B A and the CMFB groups likewise, with a dummy finger at both ends of every group. The halves of each pair run side by side on one metal over one span, vdd and vss are 3 um bands from edge to edge on two and three metals with a pin at both ends, and the pins are on the outline. The written calculation gives at most 0.031 mV between the halves of a group (M7), against the budget of 0.25 mV (doc/layout.rst). rcnet is drawn the same way, its strings interleaved ABBA and BAAB and its MIM units in one point-symmetric array
     - the matching bench, which reads each drawn GDS and its extraction, in CI in the ota's and rcnet's configurations: rows centroid, cap_asymmetry and coupling_asymmetry of the ota at 0 um, 1.26% and 1.40%, and of rcnet at 0 um, 0.58% and 1.71%, in the CI run on commit 05f84c3, against 20.99 um, 26.3% and 31.5% on the first drawn ota (signoff sim on commit 55391c2). The planted fault layout_ota_m2_slip takes M2 out of its mirror and is caught by the centroid row (20.99 um), and layout_rcnet_packed_channel packs rcnet's input channel against o2 and is caught by the coupling row
   * - D5
     - The crossing, mismatch and R5 records predate the last ota change and name no commit, and a records sentence contradicts its own table
     - records out of date
     - open: the records are rerun on the landed circuit once every block is extracted, each naming its commit
     - open: ``make records`` on the assembled macro
   * - D6
     - The model's OTA noise term could be doubled with every model test passing, because the one noise test used OTAs with no noise and pytest's default absolute tolerance exceeded every noise density
     - leaves a model figure untested
     - A known-answer test of the OTA noise term in an ideal network, and noise tests with no absolute tolerance
     - tests/test_model.py in ``make test``, and the model bench in CI at tt (row model_noise, within 1 dB)
   * - D7
     - Untrue size reasons (cmfb pair area, ota load current, bias MP2 out of saturation at 1.62 V), missing reasons (RZ, CC, M9, M10), documents that disagreed on the planted faults, and a document that named who reviewed
     - minor
     - MP2 mirrors a low-overdrive diode of its own (MP5 on vcq) and keeps 0.25 to 0.30 V of margin at 1.62 V, every device carries a true reason, the documents cite the faults check, and this table says what was found
     - the schematics and ``make check-schematic-sizes``; the faults check of ``signoff run`` in CI
   * - D8
     - signoff's combined models leave out res_high_po's voltage coefficient, and the landed 0.35 x 1.02 um unit is the one that the kit's per-device models judge most differently: -60.8 dBc of HD3 at 0.8 Vppd and an f3db 8.4% low at tt with them
     - costs the stretch HD3 row for users of the kit's standard library
     - R1, R3 and R4 are strings of one 0.69 x 3.52 um unit, four in parallel, whose two models agree within 0.3% at tt, and R2 is 5.73 um strips that drift with the body, so Q rises where f0 falls (two of 91.45 um on the schematic, six of 29.68 um once drawn, whose added heads the shorter bodies take back). Rows stay signed off on the combined models
     - ac bench in CI at nine points (row f3db), and ``make records-resistors``, which records f3db at the nine points and HD3 at three corners with the per-device models (rows unit_models, f3db_models and hd3_perdevice met, f3db_perdevice missed at ss and ff and listed in signoff/pending)
   * - D9
     - Documents gave wake_vcm_pin without the bench's 20 pF at the pin, and idd_pd without saying the sequencer's cell netlists lack junction and wiring capacitance
     - costs a user's margin
     - Both conditions stated
     - wake and supply benches in CI; README, datasheet

Review of the layout plan
-------------------------

The Layout section of the architecture and the plan of the layout work were read against the requirements before that work began, which found L1 to L5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The macro's LVS needs the sequencer netlist of the very flow run whose GDS is placed, while the flow buffers ports, repairs fanout and builds the clock tree
     - blocks the macro's LVS
     - open: the flow runs once in the build, and its routed netlist, typed out as SPICE with every cell that has devices, is the one sequencer netlist of the benches and the macro's LVS, with no buffer on clk ahead of the gate
     - open: the LVS of the assembled macro in its own configuration (listed in signoff/pending as macro)
   * - L2
     - Once a block is drawn every bench simulates its extraction, so a circuit fault patched into its schematic alone changes nothing
     - blocks a fault as a check
     - rcnet_c2_decimal patches rcnet's schematic and its layout script together and rebuilds both (make netlists layout), so LVS still matches and the extraction carries the slip. bias_mn1_decade moves the same way once bias is drawn
     - the faults check of ``signoff run`` in CI: rcnet_c2_decimal caught by the f3db row with the drawn rcnet (5.48 to 9.09 MHz over the nine points in the CI run on commit 05f84c3). bias_mn1_decade still patches the schematic of bias, which is not drawn (listed in signoff/pending as bias)
   * - L3
     - A resistor unit chosen on an HD3 record of one resistor model would be judged on f3db with the other
     - costs f3db or HD3
     - The unit's two models agree within 1% at tt, f3db stays signed off on the combined models, and a record gives f3db and HD3 with the per-device ones beside them (D8)
     - ``make records-resistors`` (rows unit_models and f3db_models: 0.58% and -0.85% at tt with the drawn rcnet extracted, signoff sim of records/resistors.toml perdevice_models on commit 05f84c3), and the ac bench in CI with the drawn rcnet
   * - L4
     - Per-block configurations that rerun macro transients would add a third wave of 5 to 10 minute runs, and the macro's configuration is a serial chain
     - costs CI time
     - open: bias's row runs on a short filter_core transient, wake's at tt only, the tone deck stops at its last sample, and the macro's configuration starts first
     - open: the CI log's time, with the bias, wake and macro configurations. With the ota and rcnet extracted, the macro's fourteen transients took 457 to 802 s each and ran in two waves of seven on seven cores, beside the short ota and rcnet configurations, and CI took 1513 s (run on commit 05f84c3)
   * - L5
     - Repairs, the ota's matching and rcnet drawn in one piece of work would leave its records stale before it ended
     - costs stale records
     - The repairs come first on the schematics, then the ota and rcnet are drawn, then bias, wake and the assembly, and the records are rerun once at the end (D5)
     - the repairs of D1 to D3 and D6 to D8 on the schematics, signed off in CI; the rest open
