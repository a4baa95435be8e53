mellow-biquad datasheet
=======================

mellow-biquad is a fully differential second-order Butterworth low-pass filter with a -3 dB frequency of 1 MHz, for the baseband of a low-IF receiver on SKY130. It is an active-RC Tow-Thomas biquad of two OTAs, with the outputs of the second integrator crossed in place of an inverter. Its passband gain from the mixer's open-circuit voltage is 0 dB. A sequencer clocked at 20 MHz wakes it in 2.45 us from en.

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
     - 0.9 V common-mode reference from the ADC, sets the output common mode and the clamp level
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

Conditions
----------

The operating range is vdd from 1.62 V to 1.98 V and -40 C to 85 C, with the source of 1 kOhm per side, 2 pF per side of load, and 10 uA into ibias. The sign-off corners are tt at 1.8 V and 25 C, ss at 1.62 V and -40 C with the resistors and capacitors high, and ff at 1.98 V and 85 C with the resistors and capacitors low, and f3db is held at -40, 25 and 85 C at each of them. The crossings of these ranges are recorded in doc/records.rst. The results, with the run that made each, are in the table of README.md. Both OTAs are simulated from the extraction of the drawn ota, every other block from its schematic.

Operation
---------

While en is low the macro is powered down. The bias lines, the driver gates and the fold sinks are pulled to their off rails, ibias is opened, the outputs are clamped to vcm through a 50 kOhm isolation with 3.6 pF on the clamp side, the output stages are switched off, and the integrating capacitors are shorted. The clock reaches only the input of one clock gate.

.. list-table:: Wake-up sequence, from the synchronised rising en
   :header-rows: 1

   * - State
     - pd
     - fc
     - clamp
     - rst
     - ready
     - Length
   * - OFF
     - 1
     - 0
     - 1
     - 1
     - 0
     - until en is high, two-flop synchroniser
   * - BIAS
     - 0
     - 1
     - 1
     - 1
     - 0
     - 12 cycles
   * - CM
     - 0
     - 0
     - 0
     - 1
     - 0
     - 6 cycles
   * - SETTLE
     - 0
     - 0
     - 0
     - 0
     - 0
     - 28 cycles
   * - RUN
     - 0
     - 0
     - 0
     - 0
     - 1
     - until en falls

In BIAS the bias lines charge, with fc adding current to the heavily loaded vbp line, while the output stages stay off. In CM the clamps open, the output stages start, and each OTA sits in unity feedback across its shorted capacitor while its common-mode loop settles. In SETTLE the filter settles from zero charge before ready rises. A power-up with en already high reaches RUN through the same order from any state, and a RUN state whose outputs are not the RUN outputs starts again from OFF.

Linearity and noise
-------------------

At tt the transistor run of filter_core gives -119.3 dBc of HD3 at 0.8 Vppd and 200 kHz, and 99.3 uVrms of output noise from 1 kHz to 1 MHz (.noise estimate). The model of errors and noise (doc/model.rst), built from block runs at the same corner, gives -117.9 dBc and 99.3 uVrms, a peak SNDR of 78.8 dB at 2.54 Vppd, and -105.2 dBc of IM3 for two tones at 400 kHz and 500 kHz of 0.405 Vppd each. Poly and MIM nonlinearity are not in these figures, because the kit's ngspice models leave them out.

.. figure:: model_sndr.png

   SNDR of a 200 kHz tone against the differential output, from the model at tt.

.. figure:: model_im3.png

   Two-tone IM3 against each tone's level at the mixer, from the model at tt.


The ota with its cmfb is drawn, one layout for both OTAs, and takes 23,372 um2 (ota.area_um2 from ``signoff run signoff/ota.toml``). The rest of the macro is not drawn, so the macro has no area yet. Its four integrating capacitors are 70.56 um plates, about 20,000 um2 of MIM, and the sequencer's cells take 562 um2 after synthesis. Routed by the stock OpenROAD flow, the sequencer is a 47 x 47 um block (2,235 um2) with 707 um2 of cells, tap cells and the buffers of the flow included.
