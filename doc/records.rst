Recorded runs
=============

Two cases of the design review, R5 and R11, are covered by DC sweeps that run once outside CI. The crossings of the specification's ranges and the fixed-seed mismatch of the whole filter are recorded the same way, from configurations kept in records/ outside signoff/. ``make -f mk/records.mk -j2 records-r5 records-r11`` ran both at tt (1.8 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, 85 C) in 78 s on two cores. R5 found one stable equilibrium per OTA at every corner, between 0.895 V and 0.905 V. R11 found that the clamp and reset gates conduct over the whole output swing, with a worst resistance of 7.6 kOhm at ss.

These are schematic runs. The ``records`` target runs both cases, and PDK_ROOT must name the kit. The decks use the xschem netlists in ``build/xschem``, made by ``make netlists`` from the schematics as committed with this record, and the kit's tt, ss and ff sections, which hold resistors and capacitors at their nominal values. No extracted netlist, Monte Carlo sample or crossed corner was run. Each target runs ``make netlists`` first and then every corner afresh, in ``build/records/r5_CORNER`` and ``build/records/r11_CORNER``, where ``figures.txt`` holds the printed figures and ``ngspice.log`` the simulator's log.

The measurements are ``mellow.measure.equilibrium`` and ``mellow.measure.switch``. ``python3 -m pytest -q tests/test_measure_records.py`` passes its 33 tests.

R5, the state with both input pairs cut off
-------------------------------------------

``make -f mk/records.mk records-r5`` runs ``records/r5.sp``. Like ``benches/loop.sp``, the deck instantiates filter_open, the wiring of filter_core with its loops brought out to pins (``spice/filter_core.spice``), with the bench fixtures, every control at its run level and each OTA's cmo tied to its cmi. The four output nets are held at one level vf by ideal sources, and each OTA output pin reaches its net through a 0 V sense source. vf is swept from 0 V to vdd in 5 mV steps. The common-mode current of an OTA is the sum of its two sense currents, positive when the OTA pushes current out of its pins, so a positive current would raise free outputs. ``python3 -m mellow.measure.equilibrium --vdd VDD ota1 ota2`` counts the crossings of zero and fails the case unless each OTA has exactly one, crossed falling.

.. list-table:: R5 crossings of zero of the common-mode current (records/r5.sp, schematic)
   :header-rows: 1

   * - Corner
     - OTA1 crossings
     - OTA1 crossing (V)
     - OTA2 crossings
     - OTA2 crossing (V)
   * - tt
     - 1
     - 0.895
     - 1
     - 0.895
   * - ss
     - 1
     - 0.895
     - 1
     - 0.895
   * - ff
     - 1
     - 0.900
     - 1
     - 0.900

The current changes from about +0.3 mA to between -3 mA and -8 mA within one 5 mV step, so the interpolated crossing is only as good as that step. It lies between 0.895 V and 0.900 V at tt and ss and between 0.900 V and 0.905 V at ff.

The table comes from the deck as it was when it wired filter_core by hand. When filter_open took the place of that copy, ``make -f mk/records.mk records-r5`` ran again at the three corners and found the same crossings: one per OTA, crossed falling, at 0.895 V (tt and ss) and 0.900 V (ff).

The first row of the same records shows the low state itself. At vf = 0 V both OTAs push their whole output source current into the forced nets, and OTA2's pair, whose inputs sit at vf, is cut off. OTA1's inputs sit on a divider from the 0.9 V input, so its pair keeps a small current, which is largest at ff.

.. list-table:: R5 state at vf = 0 V, read from cm_current.txt and cm_state.txt (records/r5.sp, schematic)
   :header-rows: 1

   * - Corner
     - Common-mode current per OTA (uA)
     - Fold source current per OTA (uA)
     - OTA1 pair current (uA)
     - OTA2 pair current (uA)
   * - tt
     - 368
     - 179
     - 0.39
     - 0.0002
   * - ss
     - 297
     - 144
     - 0.007
     - < 0.0001
   * - ff
     - 370
     - 179
     - 3.4
     - 0.008

The sweep runs upward only, and no transient from the low state was part of this record.

R5 holds at all three corners, because each OTA's common-mode current is positive from 0 V up to one falling crossing near 0.9 V and negative above it, so the low state is not an equilibrium.

R11, switch resistance when cold
--------------------------------

``make -f mk/records.mk records-r11`` runs ``records/r11.sp``. The deck instantiates the wake cell with clamp and rst at vdd and clamp_b and rst_b at 0 V, and sweeps o1p from 0 V to vdd in 5 mV steps. vcm and sum1p are each held 10 mV above o1p by a sense source, so the clamp gate from o1p to vcm (XMC1N, XMC1P) and the reset gate from o1p to sum1p (XMR1N, XMR1P) each carry the current of one source. The other signal pins are held at the level of vcm, so the other six gates carry nothing. ``python3 -m mellow.measure.switch --low 0.5 --high 1.3 --mid 0.9 clamp reset`` divides the voltage across each gate by its current and reports the largest resistance over the output swing of 0.5 V to 1.3 V and the resistance at 0.9 V, as a function of the o1p level.

.. list-table:: R11 on-resistance of one clamp and one reset gate (records/r11.sp, schematic)
   :header-rows: 1

   * - Corner
     - Gate
     - Worst in 0.5 V to 1.3 V (kOhm)
     - At o1p (V)
     - At 0.9 V (kOhm)
   * - ss
     - clamp
     - 7.62
     - 0.84
     - 6.10
   * - ss
     - reset
     - 7.62
     - 0.84
     - 6.10
   * - tt
     - clamp
     - 2.14
     - 1.10
     - 1.26
   * - tt
     - reset
     - 2.14
     - 1.10
     - 1.26
   * - ff
     - clamp
     - 1.41
     - 1.30
     - 0.70
   * - ff
     - reset
     - 1.41
     - 1.30
     - 0.70

The clamp and reset gates are built from the same two devices, so their figures agree to four digits.

The lvt gates conduct over the whole output swing at ss, -40 C and 1.62 V, but their worst resistance of 7.6 kOhm near 0.84 V is 3.6 times the tt value and is the figure to hold against the wake-up timing at that corner.

Crossings of the specification's ranges
---------------------------------------

``make -f mk/records.mk records-crossings`` runs the ac, loop, noise and offset benches through ``signoff sim records/crossings.toml`` at the corners below. records/crossings.toml includes signoff/mellow_biquad.toml and adds the corners, so every row is held at them, and the f3db row runs at -40, 25 and 85 C at each corner whatever the corner's own temperature. The ota is the extracted layout, every other cell the schematic. The run took 155 s on four cores, and ``build/records/crossings`` holds each bench's printout.

.. list-table:: Crossings (records/crossings.toml, extracted ota)
   :header-rows: 1

   * - Corner
     - Transistors, passives, supply
     - f3db at -40, 25, 85 C (MHz)
     - pm_diff (deg)
     - pm_cm (deg)
     - Noise (uVrms)
   * - ss_n40C_1v62
     - ss, high, 1.62 V, -40 C
     - 0.788, 0.775, 0.760
     - 90.5
     - 73.6
     - 87.7
   * - ff_85C_1v62
     - ff, low, 1.62 V, 85 C
     - 1.235, 1.217, 1.195
     - 75.1
     - 62.8
     - 108.2
   * - ss_lowrc_n40C_1v62
     - ss, low, 1.62 V, -40 C
     - 1.313, 1.293, 1.269
     - 76.8
     - 65.3
     - 89.1
   * - ss_lowrc_85C_1v62
     - ss, low, 1.62 V, 85 C
     - as above
     - 73.8
     - 62.2
     - 108.1
   * - ff_highrc_n40C_1v98
     - ff, high, 1.98 V, -40 C
     - 0.742, 0.730, 0.716
     - 93.7
     - 74.4
     - 88.2
   * - ff_highrc_85C_1v98
     - ff, high, 1.98 V, 85 C
     - as above
     - 88.0
     - 71.7
     - 107.4

The f3db column comes from the ac bench alone, rerun with the present network of 0.69 um units and the repaired bias and cmfb by ``signoff sim records/crossings.toml ac --corner CORNERS -j 3`` on commit e070fa3 (about 3 minutes on three cores). The other columns and the figures of this paragraph come from the earlier run with the 0.35 um segments, and are rerun with every block extracted. Every block works at every crossing. Both margins stay above 62 degrees, the noise under 109 uVrms, the offset sigma over 30 seeds between 3.09 and 3.14 mV, and every seed's output common mode within 6.9 mV of 0.9 V. f3db misses its row where the passives cross the transistors: 1.269 to 1.313 MHz with slow transistors and passives low, and 0.716 to 0.742 MHz with fast transistors and passives high. Between slow and fast transistors with the same passives f3db moves by about 6% (0.788 against 0.742 MHz at -40 C with the passives high), through the OTAs' finite bandwidth, and that adds to the passives' own spread where they cross. These two crossings were expected to miss untrimmed (architecture, budgets) and are listed here as misses. They are not corners of the signed-off configuration. Fast and hot at 1.62 V, the one crossing that runs on a signed-off corner, is held in CI by the rows f3db_ff_1v62, pm_diff_ff_1v62 and pm_cm_ff_1v62.

Mismatch on the whole filter
----------------------------

``make -f mk/records.mk records-mismatch`` runs the ac, loop and wake benches through ``signoff sim records/mismatch.toml`` at tt with the 30 fixed seeds of the offset row. records/mismatch.toml includes signoff/mellow_biquad.toml and adds rows that hold every sample of f3db, both phase margins and the wake's common-mode settling to their limits. The ota is the extracted layout. The ac and loop benches took 110 s on four cores and the wake bench 24 minutes.

.. list-table:: 30 fixed seeds at tt (records/mismatch.toml, extracted ota)
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - f3db (MHz)
     - 0.944
     - 0.963
     - 0.0044
   * - pm_diff (deg)
     - 81.1
     - 83.8
     - 0.69
   * - pm_cm (deg)
     - 68.0
     - 69.1
     - 0.30
   * - wake, common mode within 10 mV (us)
     - 1.051
     - 1.132
     - 0.022
   * - wake, differential within 5 mV (us)
     - 1.959
     - 1.985
     - 0.005
   * - vcm pin excursion (mV)
     - 4.94
     - 5.50
     - 0.14
   * - output common-mode excursion after release (mV)
     - 810
     - 835
     - 6.4

This table was made with the network of 0.35 um segments and before the repairs of the bias network and the cmfb, and is rerun with every block extracted. A run of the ac bench alone over the same 30 seeds with the present network of 0.69 um units, before the bias and cmfb repairs, gave f3db from 0.953 to 0.960 MHz with a sigma of 0.18%. No seed misses a row. With R2, R3 and R4 each a single string the f3db sigma was 0.0203 MHz, because the ends of the 0.35 um segments carry a mismatch of 6.3%/sqrt(w) each in the kit's model. Four parallel strings average it, and the sigma fell to 0.0044 MHz. The output common mode's excursion after release exceeded the 800 mV of its row at every seed, as it did without mismatch, with the ota of that time.

Resistor models
---------------

signoff loads the kit's combined models, in which every fixed-width res_high_po calls the generic res_high_po, whose voltage coefficient is commented out. The kit's standard ngspice library loads per-device models of the same devices with body and end voltage coefficients, no edge bias and a wider corner spread. ``make records-resistors`` runs ``records/resistors.toml``, which includes signoff/mellow_biquad.toml: ``mellow.perdevice`` swaps every res_high_po device of rcnet, the ota (RZA/B and the cmfb's sense resistors) and wake for a renamed copy of its per-device model at the corner's resistor corner (727 devices) and runs the ac bench and ``records/filter_hd3.sp``, filter_core with its controls at their RUN levels and the hd3 bench's tone and level, with both models. The ota is the extracted layout and every other block its schematic. The figures below come from its run on commit e070fa3.

.. list-table:: Combined against per-device resistor models (records-resistors, extracted ota, commit e070fa3)
   :header-rows: 1

   * - Corner
     - f3db at -40, 25, 85 C, combined (MHz)
     - f3db at -40, 25, 85 C, per-device (MHz)
     - HD3 of filter_core at 0.8 Vppd, combined (dBc)
     - HD3, per-device (dBc)
   * - tt
     - 0.971, 0.956, 0.937
     - 0.946, 0.950, 0.948
     - -118.7
     - -88.3
   * - ss_n40C_1v62
     - 0.788, 0.775, 0.760
     - 0.691, 0.701, 0.707
     - -120.2
     - -83.0
   * - ff_85C_1v98
     - 1.235, 1.217, 1.195
     - 1.360, 1.348, 1.327
     - -116.7
     - -98.2

At tt and 25 C the two models agree within 0.41% on each unit geometry of rcnet at 1 mV and 0.1 V (row unit_models) and within 0.67% on f3db (row f3db_models), and HD3 with the per-device models reaches the stretch limit with 13 dB to spare at its worst corner (row hd3_perdevice). With the per-device models f3db misses its row at ss and ff (row f3db_perdevice, listed in signoff/pending), because those models move every unit by about 17% at the resistor corners against about 12% in the combined models. Their f3db also moves differently with temperature, 0.946 to 0.950 MHz at tt against 0.937 to 0.971 MHz. The landed network of 0.35 x 1.02 um segments gave -60.8 dBc of HD3 and an f3db 8.4% low at tt on the same decks (doc/failures.rst).

Numerical floor of the model's sweeps
-------------------------------------

The model's distortion comes from its DC sweeps of the two OTA stages, so their numerical floor must lie far below the -117 dBc that the model is compared with. ``make -f mk/records.mk records-model-floor`` builds the model twice at tt from ``records/model_floor.toml``, once with the model bench's sweep tolerances (reltol 1e-6, vntol 1e-10, abstol 1e-14) and once with each tightened tenfold (reltol 1e-7, vntol 1e-11, abstol 1e-15), and runs the transistor transient of filter_core at its default tolerances and at reltol 1e-6. The run took 4 min 31 s on one core. The OTA is the extraction of the drawn ota, every other block its schematic. The target writes ``build/records/model_floor/model_floor.txt``, and the runs are under ``build/records/model_floor/model_floor/spec/model_floor/tt``.

.. list-table:: Numerical floor at tt (records/model_floor.toml, extracted ota)
   :header-rows: 1

   * - Figure
     - Bench tolerances
     - Tightened
   * - model HD3 at 0.8 Vppd, 200 kHz (dBc)
     - -117.92
     - -117.92
   * - transistor HD3 of filter_core (dBc)
     - -119.33
     - -119.33

The third harmonic of the two models differs by -234.0 dBc of the fundamental (model_floor_dbc), and the transistor figure moved by 0.001 dB. A first attempt at reltol 1e-8, vntol 1e-12 and abstol 1e-16 failed: one point of a first-stage line found no operating point, with source stepping and the transient fallback both failing at the bench's reference mirror, and the bench stopped with an error. Runs by hand of the same transient of filter_core, outside the target, at reltol 1e-5, at reltol 1e-6, and at reltol 1e-6 with a 2 ns step limit, gave -119.328, -119.327 and -119.333 dBc against -119.326 dBc.

Start-up with en high (R4)
--------------------------

The startup bench in CI ramps vdd, vcm, the reference mirror's supply (vbench) and the supply of the clk and en drivers (vdrv) together over 1 us with en high. Two slower ramps, a late reference and a start from every state code of the sequencer are recorded from records/startup.toml at tt (1.8 V, 25 C), which includes signoff/mellow_biquad.toml. The ota is the extracted layout and every other block its schematic.

Slower supply ramps
~~~~~~~~~~~~~~~~~~~

``records/startup_10us.sp`` and ``records/startup_100us.sp`` are the startup bench with its supplies and vcm ramping from 0.1 us over 10 us and 100 us, judged by ``mellow.measure.startup`` as in CI. The figures below for those two ramps were made with the synthesised sequencer and with vbench and vdrv at full supply from t = 0, before the decks ramped them, and are rerun with every block extracted. They were run by ``signoff sim records/startup.toml startup_10us --corner tt -j 1 --out build/records/startup/startup_10us`` (325 s) and by the same command for startup_100us with ``--out build/records/startup_100us`` (2111 s). ``make -f mk/records.mk records-startup`` runs both the same way. The 1 us row is the CI deck with every supply ramped, run by ``signoff sim signoff/mellow_biquad.toml startup --corner tt -j 1`` on commit e070fa3.

.. list-table:: Supply ramps with en high at tt (records/startup.toml, extracted ota)
   :header-rows: 1

   * - Ramp
     - ready follows vdd from
     - Differential output within 5 mV of its settled value from
     - Settled differential output (mV)
     - cm_error_mv
   * - 1 us
     - 3.05 us (1.95 us after the ramp)
     - 2.58 us, before ready
     - 201.15
     - 0.75
   * - 10 us
     - 7.05 us, vdd 1.25 V
     - 8.59 us, vdd 1.53 V
     - 198.42
     - withheld
   * - 100 us
     - 47.7 us, vdd 0.86 V
     - 63.3 us, vdd 1.14 V
     - 198.42
     - withheld

Both slower ramps miss. The macro wakes in both, and 4.5 us after the ramp its differential output carries the 200 mV input and its output common mode lies within 0.3 mV of 0.9 V. But the sequencer counts its 2.45 us from the first clock edges that its flops resolve, while the supply is still low, so ready rises before the ramp ends and before the output is valid: 1.5 us early with the 10 us ramp and 15.6 us early with the 100 us ramp. The startup measure then withholds cm_error_mv, because the differential output moves by 450 mV after ready has risen in the 10 us ramp. In the 100 us ramp it stops earlier, at "ready falls again at 50.1 us", because it reads ready against half the final supply, and ready follows vdd through 0.9 V there with ripple. Nothing in the macro senses the supply, so only en rising after vdd is in range gives the full wake-up timing. No supply detector or other change of the design was tried.

Late reference
~~~~~~~~~~~~~~

``records/startup_late_ref.sp`` is the startup bench with vbench held at 0 V until 2.05 us and raised to the supply by 2.15 us, so that ibias reaches 99% of its 9.98 uA 1.01 us after the 1 us supply ramp ends. ``make -f mk/records.mk records-startup-late`` runs it at tt through ``signoff sim records/startup.toml startup_late_ref``, which took about 5 minutes on one core on commit e070fa3.

It misses. The reference arrives after the fast charge and the clamps have ended, about half way through SETTLE. The output common mode falls to 8 mV at 2.80 us and swings to 1.80 V at 3.14 us, and ready rises at 3.05 us (1.95 us after the ramp) while the common mode is at 1.71 V. The common mode stays within 10 mV of 0.9 V from 3.60 us, and the differential output within 5 mV of its settled value from 3.92 us (2.82 us after the ramp), so ready is 0.87 us early and the startup measure withholds cm_error_mv (row startup_late_ref_cm). The macro then settles to 201.15 mV differential and 899.25 mV common mode, as with the reference on time. The sequencer counts clock cycles and nothing in the macro senses ibias or the bias lines, so the case is listed in signoff/pending as startup_late_ref.

Start from every state code
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below was made with an earlier sequencer whose state codes were OFF 010, BIAS 011, CM 001, SETTLE 000 and RUN 100, with pd, clamp and rst held in set flops. The present sequencer resets every flop to 0 (OFF 000, BIAS 001, CM 011, SETTLE 010, RUN 110, with pd_b, clamp_b and rst_b stored), and records/forced_state.sp names the flops of that earlier routed netlist, so the deck is rewritten for the present netlist when the records are rerun with every block extracted. seq_bench in CI deposits every code of the present register on the RTL.

``records/forced_state.sp`` holds vdd, vcm and en at their levels from t = 0 and sets the slave latch of every flop of the sequencer by .ic. The operating point then holds the forced state, and the clock's first rising edge comes at 25 ns. In the synthesised netlist Yosys merges clamp and ready with state[1] and state[2], so the state register is the three flops ready, clamp and state_0, and its eight codes are the eight values of those flops. The parameter code gives them in bits 2 to 0 and rst in bit 3, and pd, fc, both synchroniser stages and the count start at 0. Code 4 is therefore a consistent RUN, and code 12 the RUN code with rst high. ``mellow.measure.sequence`` reads pd, fc, clamp, rst and ready before the first edge and 5 ns before every later one, and prints in_order = 1 when every reading after the first edge is a state's outputs, every change goes to the next state, every state entered after the first edge has its full length, and RUN holds at the end. ``PDK_ROOT=/opt/pdk make -f mk/records.mk records-forced REC_JOBS=2`` ran the nine codes in 4 us transients in 658 s on two cores.

.. list-table:: Start from each state code at tt, en high, vdd up at t = 0 (records/forced_state.sp, extracted ota)
   :header-rows: 1

   * - Code
     - State
     - pd fc clamp rst ready at the start
     - States read after the first edge, in cycles
     - RUN from edge
     - in_order
   * - 0
     - SETTLE
     - 00000
     - SETTLE 27, RUN 52
     - 28
     - 1
   * - 1
     - CM
     - 00000
     - CM 5, SETTLE 28, RUN 46
     - 34
     - 1
   * - 2
     - OFF
     - 00100
     - OFF 2, BIAS 12, CM 6, SETTLE 28, RUN 31
     - 49
     - 1
   * - 3
     - BIAS
     - 00100
     - BIAS 11, CM 6, SETTLE 28, RUN 34
     - 46
     - 1
   * - 4
     - RUN, consistent
     - 00001
     - RUN 79
     - 0
     - 1
   * - 5
     - unlisted
     - 00001
     - OFF 2, BIAS 12, CM 6, SETTLE 28, RUN 31
     - 49
     - 1
   * - 6
     - unlisted
     - 00101
     - OFF 2, BIAS 12, CM 6, SETTLE 28, RUN 31
     - 49
     - 1
   * - 7
     - unlisted
     - 00101
     - OFF 2, BIAS 12, CM 6, SETTLE 28, RUN 31
     - 49
     - 1
   * - 12
     - RUN, rst high
     - 00011
     - OFF 2, BIAS 12, CM 6, SETTLE 28, RUN 31
     - 49
     - 1

Every code reaches RUN in order, the consistent RUN stays, and the RUN code with rst high restarts from OFF. A listed code continues from its own state, whose first stretch is one cycle short because that state began before the first edge. Code 5 starts with the outputs of RUN but with state_0 high, so it is no RUN code and restarts. At 4 us every code leaves the differential output at 198.42 mV and the output common mode 0.31 mV from 0.9 V. These runs hold the count at 0, so a start with a full count, which leaves its first state after one edge, was run only on the RTL by seq_bench.

The crossing, mismatch and start-up records were run with the earlier ota, whose load headers held the output stage off in BIAS, before its drivers were diode-connected in BIAS (commit b9e85a3), and with the synthesised sequencer before the routed one. They were not rerun with the present ota, except that the signoff runs on commits f2b115f and 79af45d hold the wake rows at the three corners.
