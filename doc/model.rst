Model of errors and noise
=========================

The model predicts the filter's response, output noise and distortion from block simulations made at the corner under test, and checks itself against a transistor run of filter_core that the same bench makes. It is the Python package ``mellow.model`` and the command bench ``model`` of ``signoff/mellow_biquad.toml``, which runs at tt in CI.

Network
-------

The filter is solved as the differential half circuit. Every node voltage is the p side of its pair, every current a per-side current, and an element that joins a p node to an n node, such as the crossed feedback resistor R3, couples the half circuit with the opposite sign. The nodes are the mixer pin, the two summing nodes, the two integrator outputs and the driver gate inside each OTA. The mixer's 1 kOhm and the ADC's 2 pF are the bench fixtures' values.

rcnet with the wake switches open is taken as its admittance matrix at its ten ports, from an ac run that drives one port at a time (``benches/model/passives.sp``). The half-circuit conductance comes from the run at 10 kHz and the capacitance from the run at 1 MHz, so the network holds the kit's resistor and capacitor values at the corner, the resistors' parasitic capacitance and the open switches' coupling. R1 to R4, C1 and C2 are read back from it for the figures.

Each OTA is two transconductance stages with Miller compensation, which gives its two poles and its finite DC gain. The first stage drives the driver gate with gm1 from its summing node against g1 and cx, the second drives the output with gm2 against g2 and co, and cc in series with rz joins the gate to the output. The input capacitance cin loads the summing node.

Parameters
----------

Every parameter comes from a run of the drawn OTA (its extraction, since the ota has a layout) with the schematic bias network, at the corner of the bench.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - Value at tt
   * - gm1, g1, gm2, g2
     - slopes of the stage fits at the operating point (``ota_dc.sp``)
     - 0.698 mS, 0.532 uS, 2.263 mS, 36.4 uS in the half circuit
   * - cc, rz, cx, co
     - least-squares fit of the model's open-loop gain and output impedance to the ac runs from 1 kHz to 300 MHz (``ota_ac.sp``)
     - 2.73 pF, 890 Ohm, 0.34 pF, 1.06 pF
   * - cin
     - input admittance at 1 MHz (``ota_ac.sp``)
     - 0.716 pF per side
   * - input noise
     - .noise of the differential input, fitted as white plus flicker in 1/f^x from 100 Hz to 10 MHz (``ota_ac.sp``)
     - 13.98 nV/sqrt(Hz), corner 319 kHz, x = 0.85
   * - stage currents
     - DC lines and grids with the driver gates and the outputs forced (``ota_dc.sp``)
     - see below

The model's DC gain, gm1 gm2/(g1 g2), is 98.23 dB against 98.23 dB from the ac run, and its gm1/(2 pi cc) is 40.6 MHz against a unity-gain frequency of 42.4 MHz. The fitted output impedance above 100 kHz is 978 Ohm differential against 895 Ohm from the run, the largest misfit of the ac fit.

Stage currents
--------------

``ota_dc.sp`` forces the driver gates gp and gn and the outputs of one OTA with sources on its inner nets, symmetric about the operating point that ``ota_ac.sp`` finds, and reads the per-side differential current out of the first stage at the gates and out of the second stage at the outputs. The first stage is swept against the differential input and the gate voltage, the second against the gate voltage and the output.

Each stage has eight straight lines through the operating point in its two inputs, 17 points each, and a grid of 13 rows. A polynomial of total degree 7 is fitted over the inner half of the lines (15 mV of input and 60 mV of gate for the first stage, 60 mV of gate and 0.6 V of output for the second), and its residual is under 1 pA at tt. The grids reach 0.12 V of input and 0.3 V of gate, and 0.3 V of gate and 1.6 V of output, and are interpolated by bicubic splines. The sweeps run at reltol 1e-6, vntol 1e-10 and abstol 1e-14, and their numerical floor is recorded in doc/records.rst.

Distortion
----------

Each stage injects its current less its linear part into the node that it drives, and the network is solved at every harmonic of one base frequency until the injected currents settle (harmonic balance). Weak distortion settles by fixed-point passes to 1e-13 of the largest phasor; stronger distortion falls back to Newton's method from the solution at the level below. A tone uses the polynomial fits while every stage input stays inside their box and the grids beyond, and a level that leaves the grids ends a sweep.

HD3 is taken at the hd3 bench's tone and level, 200 kHz at 0.405 V peak differential at the mixer, and compared with a 10 us transient of filter_core at the same tone and level, measured over 5 to 10 us as the hd3 bench does. IM3 is the larger of the products at 300 kHz and 600 kHz for two equal tones at 400 kHz and 500 kHz, each at half that level. SNDR counts the harmonics up to 1 MHz as distortion and the model's own noise from 1 kHz to 1 MHz, and is swept from 60 dB below the hd3 level in 1 dB steps. res_high_po and cap_mim_m3_1 are linear in the kit's combined models, which signoff loads, so neither the model nor the transistor run includes poly or MIM nonlinearity. The kit's per-device resistor models carry voltage coefficients, and records-resistors gives HD3 with them (doc/records.rst).

Noise
-----

Each side's resistors and the mixer's resistors contribute their thermal noise at the corner's temperature through the half-circuit transimpedance to the output, and each OTA's input noise enters as a voltage in series with its differential input. The bench prints noise_error_db, the magnitude of the model's integrated output noise against the .noise estimate of filter_core in dB, which the row model_noise holds within 1 dB at tt. tests/test_model.py checks the OTA term against an ideal network whose noise gains are worked out from its nodal equations, with unequal white densities on the two OTAs in both orders.

Results at tt
-------------

The figures below come from the model bench of the ``signoff run`` in the CI run on commit 03bca23. Both OTAs are the extraction of the drawn ota, every other block its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors (filter_core)
   * - HD3 at 0.8 Vppd, 200 kHz (dBc)
     - -117.08
     - -118.68
   * - hd3_error_db (row model_hd3, at most 3)
     - 1.60
     -
   * - f3db (MHz)
     - 0.9555
     - 0.9561
   * - output noise, 1 kHz to 1 MHz (uVrms)
     - 100.30
     - 100.32 (.noise estimate)
   * - noise_error_db (row model_noise, at most 1)
     - 0.0021
     -
   * - peak SNDR (dB, stretch row at least 70)
     - 78.76 at 0.909 Vrms (2.57 Vppd)
     -
   * - IM3, two tones of 0.2025 V peak each (dBc)
     - -104.77
     -

On commit 90038bc, with the network of 0.35 um segments, the model gave -117.92 dBc, and without the first stage's nonlinearity -115.6 dBc and without the second stage's -128.3 dBc (stages linearised one at a time), so the second stage dominates and the first stage's distortion cancels part of it. The SNDR peaks 10 dB above the hd3 level and falls to 67 dB at 12 dB, where the second stage's output reaches the edge of its grid.

The bench was also run once at the other two corners, on commit 3a02900 with the network of 0.35 um segments, with ``signoff sim signoff/mellow_biquad.toml model --corner ss_n40C_1v62`` (31 s) and ``--corner ff_85C_1v98`` (2 min 11 s), outside CI, where its rows do not run.

.. list-table:: Model against filter_core at the other corners
   :header-rows: 1

   * - Corner
     - HD3, model and transistors (dBc)
     - hd3_error_db
     - f3db, model and transistors (MHz)
     - noise, model and transistors (uVrms)
     - peak SNDR (dB)
   * - ss_n40C_1v62
     - -120.07, -121.53
     - 1.47
     - 0.7808, 0.7812
     - 87.75, 87.81
     - 78.67
   * - ff_85C_1v98
     - -117.12, -117.08
     - 0.04
     - 1.1994, 1.2005
     - 110.56, 110.58
     - 77.88

.. figure:: model_sndr.png

   SNDR of a 200 kHz tone against the differential output, from the model at tt (``make model-plots`` after ``make model``).

.. figure:: model_im3.png

   Two-tone IM3 at 400 kHz and 500 kHz against each tone's level at the mixer, from the model at tt.

Planted fault
-------------

The circuit fault ``bias_mn1_decade`` draws the vbn reference diode 80 um wide instead of 8 um, so every OTA current falls to about a tenth. It is caught by the noise row. With the same change made by hand on commit 386059a and the netlists rebuilt, the noise bench gave 138 to 214 uVrms over the three corners against 150, and the model bench at tt gave a model GBW of 6.9 MHz, output noise of 179 uVrms (175 from .noise) and a peak SNDR of 64.1 dB. The model's HD3 of -72.15 dBc then lay 0.16 dB from the transistors' -72.00 dBc. In the CI run on commit 03bca23 the sign-off's faults check planted it in a copy of the project and caught it by the noise row, at 136.7 to 205.2 uVrms over the three corners with two above 150.
