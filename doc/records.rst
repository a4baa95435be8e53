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
     - 0.781, 0.776, 0.768
     - 90.5
     - 73.6
     - 87.7
   * - ff_85C_1v62
     - ff, low, 1.62 V, 85 C
     - 1.219, 1.212, 1.201
     - 75.1
     - 62.8
     - 108.2
   * - ss_lowrc_n40C_1v62
     - ss, low, 1.62 V, -40 C
     - 1.286, 1.279, 1.268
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
     - 0.741, 0.735, 0.727
     - 93.7
     - 74.4
     - 88.2
   * - ff_highrc_85C_1v98
     - ff, high, 1.98 V, 85 C
     - as above
     - 88.0
     - 71.7
     - 107.4

Every block works at every crossing. Both margins stay above 62 degrees, the noise under 109 uVrms, the offset sigma over 30 seeds between 3.09 and 3.14 mV, and every seed's output common mode within 6.9 mV of 0.9 V. f3db misses its row where the passives cross the transistors: 1.268 to 1.286 MHz with slow transistors and passives low, and 0.727 to 0.741 MHz with fast transistors and passives high. Between slow and fast transistors with the same passives f3db moves by about 5% (0.781 against 0.741 MHz at -40 C with the passives high), through the OTAs' finite bandwidth, and that adds to the passives' own spread where they cross. These two crossings were expected to miss untrimmed (architecture, budgets) and are listed here as misses. They are not corners of the signed-off configuration. Fast and hot at 1.62 V, the one crossing that runs on a signed-off corner, is held in CI by the rows f3db_ff_1v62, pm_diff_ff_1v62 and pm_cm_ff_1v62.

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

No seed misses a row. With R2, R3 and R4 each a single string the f3db sigma was 0.0203 MHz, because the ends of the 0.35 um segments carry a mismatch of 6.3%/sqrt(w) each in the kit's model. Four parallel strings average it, and the sigma fell to 0.0044 MHz. The output common mode's excursion after release exceeded the 800 mV of its row at every seed, as it did without mismatch, with the ota of that time.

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

The startup bench in CI ramps vdd and vcm over 1 us with en high. Two slower ramps and a start from every state code of the sequencer are recorded from records/startup.toml at tt (1.8 V, 25 C), which includes signoff/mellow_biquad.toml. The ota is the extracted layout, the sequencer the synthesised netlist of kit cells, and every other block its schematic.

Slower supply ramps
~~~~~~~~~~~~~~~~~~~

``records/startup_10us.sp`` and ``records/startup_100us.sp`` are the startup bench with vdd and vcm ramping from 0.1 us over 10 us and 100 us, judged by ``mellow.measure.startup`` as in CI. They were run by ``signoff sim records/startup.toml startup_10us --corner tt -j 1 --out build/records/startup/startup_10us`` (325 s) and by the same command for startup_100us with ``--out build/records/startup_100us`` (2111 s). ``make -f mk/records.mk records-startup`` runs both the same way. The 1 us row is the CI deck, run by ``signoff sim signoff/mellow_biquad.toml startup --corner tt -j 1 --out build/sim/startup_tt`` (170 s).

.. list-table:: Supply ramps with en high at tt (records/startup.toml, extracted ota)
   :header-rows: 1

   * - Ramp
     - ready follows vdd from
     - Differential output within 5 mV of its settled value from
     - Settled differential output (mV)
     - cm_error_mv
   * - 1 us
     - 2.95 us (1.85 us after the ramp)
     - before ready
     - 198.42
     - 0.31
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

Start from every state code
~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
