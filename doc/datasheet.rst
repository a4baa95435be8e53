mellow-biquad datasheet
=======================

mellow-biquad is a fully differential second-order Butterworth low-pass filter with a -3 dB frequency of 1 MHz, a hard macro for the channel selection of a low-IF receiver on SKY130. It is an active-RC Tow-Thomas biquad of two OTAs, with the outputs of the second integrator crossed in place of an inverter. Each OTA is a folded cascode with a Miller-compensated second stage and a resistive-sense CMFB. Its passband gain from the mixer's open-circuit voltage is 0 dB. A sequencer on sky130_fd_sc_hd cells powers the core down while en is low and wakes it in a fixed order, with ready high 2.45 us after en rises.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Range and function
   * - inp, inn
     - analog
     - input
     - differential input from the mixer, 1 kOhm per side, common mode 0.9 V
   * - outp, outn
     - analog
     - output
     - low-pass output into the ADC sampling capacitors, 2 pF per side, 0.5 V to 1.3 V per side
   * - vcm
     - analog
     - input
     - 0.9 V common-mode reference from the ADC, sets the output common mode and the clamp level; decoupled by 20 pF to vss, which the wake figures assume
   * - ibias
     - analog
     - input
     - 10 uA reference current sunk by the macro while enabled, open in power-down
   * - clk
     - digital
     - input
     - 20 MHz clock, loaded by one clock-gate input
   * - en
     - digital
     - input
     - enable, active high, asynchronous reset of the sequencer while low
   * - ready
     - digital
     - output
     - high once the wake-up sequence has ended
   * - vdd, vss
     - supply
     - inout
     - 1.62 V to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - vdd
     - 1.62 V to 1.98 V
   * - temperature
     - -40 C to 85 C
   * - source
     - mixer output, 1 kOhm per side
   * - load
     - ADC sampling capacitors, 2 pF per side
   * - ibias
     - 10 uA
   * - vcm
     - 0.9 V, the ADC's reference, through 200 Ohm with 20 pF at the pin
   * - clk
     - 20 MHz

The figures below come from ``signoff run`` in the run of ``.ci/run`` on commit 05f84c3 (a fresh clone with an empty HOME), at three corners: tt (1.8 V, 25 C), ss_n40C_1v62 with the resistors and capacitors high, and ff_85C_1v98 with the resistors and capacitors low. f3db is held at -40, 25 and 85 C at each of them. Both OTAs are simulated from the extraction of the drawn ota and the integrator network from the extraction of the drawn rcnet (capacitance only), bias and wake from their schematics, and the sequencer from its routed netlist as kit-cell transistors. The crossings of the ranges, mismatch over 30 seeds and the sequencer's start-up records are in doc/records.rst.

Operation
---------

While en is low the macro is powered down. The bias lines, the driver gates and the fold sinks are pulled to their off rails, ibias is opened, the outputs are held at vcm by the clamps, which reach the vcm pin through 50 kOhm with 3.6 pF on the clamp side, and the integrating capacitors are shorted. The clock reaches only the clock pin of one clock gate.

A rising en passes a two-flop synchroniser and starts the sequence below. Every state code, listed or not, reaches RUN in this order while en is high, so a supply ramp with en already high also wakes the macro. A RUN code whose outputs are not the RUN outputs starts again from OFF. en falling returns the macro to OFF at once.

.. list-table:: States of the wake-up sequence
   :header-rows: 1

   * - State
     - pd
     - fc
     - clamp
     - rst
     - ready
     - Length (20 MHz clock)
   * - OFF
     - 1
     - 0
     - 1
     - 1
     - 0
     - until en is high, two-flop synchroniser
   * - BIAS
     - 0
     - 1, then 0
     - 1
     - 1
     - 0
     - 12 cycles, 600 ns, fc high for the first 6
   * - CM
     - 0
     - 0
     - 0
     - 1
     - 0
     - 6 cycles, 300 ns
   * - SETTLE
     - 0
     - 0
     - 0
     - 0
     - 0
     - 28 cycles, 1.4 us
   * - RUN
     - 0
     - 0
     - 0
     - 0
     - 1
     - until en falls

In BIAS the bias lines charge. For its first 6 cycles the fast charge (fc) adds 80 uA to the pull-down of the heavily loaded vbp line and switches a diode of twice the reference's width onto it, so the line slews three times faster and still settles at its own level. fc falls 300 ns before the clamps release. Each OTA's driver is diode-connected, so the second-stage loads run into their own drivers and the clamps carry only the few microamperes that 50 kOhm passes. While the clamps hold, each cmfb's sense node is tied to vcm, so the common-mode loop is open and cmo holds its RUN value. In CM the clamps open and each OTA sits in unity feedback across its shorted capacitor while its common-mode loop settles. In SETTLE the filter settles from zero charge before ready rises.

.. figure:: wake.png

   Wake-up with 200 mV of differential DC input, from the wake runs of the signoff run at the three corners. The dotted line is ready.

ready must not be taken as a valid output when en is high during a supply ramp slower than about 1 us, or when ibias arrives after the supply. On ramps of 10 us and 100 us the sequence ends while vdd is still below its range, and the output is valid 1.5 us and 15.6 us after ready, and with ibias arriving 1 us after a 1 us ramp it is valid 0.87 us after ready (doc/records.rst).

Characteristics
---------------

Every row of the specification and of the project, with its limit and its least, typical (tt, 25 C) and greatest figure over the corners where it runs.

.. include:: datasheet_rows.rst

idd_pd comes from the kit's netlists of the sequencer's cells, which carry no junction or wiring capacitance, so the switching of the clock gate, most of the figure, is understated.

The rows are signed off on the kit's combined models, which signoff loads. In them res_high_po and its fixed-width devices have their voltage coefficient commented out and cap_mim_m3_1 has none, so no HD3 figure in the table includes poly or MIM nonlinearity. The kit's standard ngspice library loads per-device res_high_po models with body and end voltage coefficients. With them (``make records-resistors`` on commit e070fa3, extracted ota) f3db at tt is 0.950 MHz against 0.956 MHz, and HD3 of filter_core at 0.8 Vppd is -88.3, -83.0 and -98.2 dBc at tt, ss and ff against -118.7, -120.2 and -116.7 dBc, while f3db spans 0.691 to 1.360 MHz over the nine points, because those models move each resistor by about 17% at the resistor corners (doc/records.rst). The output noise is an estimate from .noise.

.. figure:: ac_response.png

   AC response of filter_core at the three corners, each at -40, 25 and 85 C, from the ac runs of the signoff run.

.. figure:: hd3_spectrum.png

   Harmonics of the output at 0.8 Vppd and 200 kHz, tt, from the hd3 run of the signoff run.

Linearity and noise from the model
----------------------------------

The model of errors and noise (doc/model.rst) takes the OTAs' gain, poles, noise densities and stage distortion from block runs of the drawn OTA at the corner and solves the filter's nodal equations. In the signoff run it agrees with the transistor HD3 within the figure of the row model_hd3 above. The curves below come from the model at tt and are not transistor figures.

.. figure:: model_sndr.png

   SNDR of a 200 kHz tone against the differential output, from the model at tt.

.. figure:: model_im3.png

   Two-tone IM3 against each tone's level at the mixer, from the model at tt.

Area
----

The ota with its cmfb is drawn, one layout for both OTAs, in 286 x 84 um (24,028 um2), and rcnet in 210 x 226 um (47,477 um2), both ota.area_um2 and rcnet.area_um2 of the CI run on commit 05f84c3. bias and wake are not drawn. The sequencer, placed and routed by the stock OpenROAD flow, is a 47 x 47 um block (2,235 um2) with 704 um2 of cells.

The blocks add up to an estimate of 106,900 um2 (``python3 -m mellow.area --ota-area 24028 --sequencer-area 2235 --drawn rcnet=47477``), not a layout. It counts the two drawn OTAs, the drawn rcnet, each MIM capacitor of bias and wake with 1 um of spacing around its plate, the W*L of their transistors and res_high_po bodies scaled by the drawn ota's own ratio of area to device area, and the sequencer's routed block, but neither the supply ring nor the space between blocks.

.. figure:: ota_layout.png

   The drawn ota with its cmfb, rendered from build/layout/ota.gds.

.. figure:: rcnet_layout.png

   The drawn integrator network, rendered from build/layout/rcnet.gds.
