.. written by python3 -m mellow.datasheet_table from the values of a signoff run

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Least
     - Typical
     - Greatest
     - From
   * - f3db
     - -3 dB frequency, untrimmed, extracted OTAs, over the whole temperature range at every process and passive corner
     - 0.75 to 1.25 MHz
     - 0.7599
     - 0.9561
     - 1.235
     - extracted ota, other blocks schematic
   * - tone_tt
     - passband gain of a 200 kHz tone through the whole macro, sequencer acting
     - -0.5 to 0.5 dB
     - 0.03248
     - 0.03248
     - 0.03248
     - extracted ota, other blocks schematic
   * - tone
     - passband gain of a 200 kHz tone through the whole macro, sequencer acting
     - -1 to 1 dB
     - -0.02396
     - 0.03248
     - 0.0668
     - extracted ota, other blocks schematic
   * - hd3
     - HD3 at 0.8 Vppd differential output, 200 kHz tone, transient, extracted OTAs
     - at most -60 dBc
     - -121.1
     - -118.6
     - -116.7
     - extracted ota, other blocks schematic
   * - hd3_stretch
     - HD3 at 0.8 Vppd differential output, 200 kHz tone, transient, extracted OTAs
     - at most -70 dBc, stretch
     - -121.1
     - -118.6
     - -116.7
     - extracted ota, other blocks schematic
   * - noise
     - integrated differential output noise from 1 kHz to 1 MHz, estimate from .noise
     - at most 150 uVrms
     - 88.93
     - 100.2
     - 111.5
     - extracted ota, other blocks schematic
   * - pm_diff
     - phase margin of the differential loop of each OTA in the filter, extracted
     - at least 55 deg
     - 77.67
     - 84.7
     - 93.42
     - extracted ota, other blocks schematic
   * - pm_cm
     - phase margin of the common-mode loop of each OTA in the filter, extracted
     - at least 55 deg
     - 64.05
     - 69.3
     - 74.48
     - extracted ota, other blocks schematic
   * - wake_diff
     - from enable until the differential output stays within 5 mV of its settled value, sequencer acting
     - at most 3 us
     - 1.798
     - 1.977
     - 2.116
     - extracted ota, other blocks schematic
   * - wake_cm
     - from enable until the output common mode stays within 10 mV of 0.9 V, sequencer acting
     - at most 3 us
     - 0.9871
     - 1.05
     - 1.05
     - extracted ota, other blocks schematic
   * - startup
     - output common-mode error after the supply ramps up with enable held high
     - at most 10 mV
     - 0.7457
     - 0.7457
     - 2.323
     - extracted ota, other blocks schematic
   * - idd_active
     - active supply current, from a transient
     - at most 1.6 mA
     - 1.455
     - 1.455
     - 1.455
     - extracted ota, other blocks schematic
   * - idd_pd
     - powered-down supply current with the clock running, from a transient
     - at most 2 uA
     - 0.3039
     - not at tt
     - 0.3039
     - extracted ota, other blocks schematic
   * - offset
     - sigma of the differential output offset, untrimmed, fixed-seed mismatch
     - at most 5 mV
     - 3.942
     - 3.942
     - 3.942
     - extracted ota, other blocks schematic
   * - model_hd3
     - model HD3 against transistor HD3, same tone, same corner
     - at most 3 dB
     - 1.597
     - 1.597
     - 1.597
     - model
   * - sndr_stretch
     - peak SNDR against input level, model
     - at least 70 dB, stretch
     - 78.76
     - 78.76
     - 78.76
     - model
   * - seq_bench
     - self-checking sequencer bench against its model, failed checks
     - at most 0
     - 0
     - 0
     - 0
     - RTL, Icarus
   * - seq_reset
     - outputs that are unknown after reset in Icarus
     - at most 0
     - 0
     - 0
     - 0
     - RTL, Icarus
   * - seq_slack
     - worst setup or hold slack of the routed sequencer at the slow and fast corners
     - at least 0 ns
     - 0.1913
     - 0.1913
     - 0.1913
     - routed sequencer
   * - seq_route
     - routing, antenna and unrouted-net violations of the routed sequencer
     - at most 0
     - 0
     - 0
     - 0
     - routed sequencer
   * - startup_diff
     - settled differential output after the supply ramp, for a 200 mV differential dc input
     - 190 to 210 mV
     - 199.6
     - 201.1
     - 202.2
     - extracted ota, other blocks schematic
   * - poly_noise
     - noise power of one res_high_po_0p69 unit of an integrator resistor against an ideal resistor of the same value, .noise
     - 0.9 to 1.1
     - 1
     - 1
     - 1
     - extracted ota, other blocks schematic
   * - wake_vcm_pin
     - largest excursion of the vcm pin from 0.9 V after enable, through the bench's 200 Ohm reference, sequencer acting
     - at most 10 mV
     - 4.116
     - 4.849
     - 5.074
     - extracted ota, other blocks schematic
   * - wake_release
     - largest excursion of the output common mode from 0.9 V after the clamps release, sequencer acting
     - at most 800 mV
     - 69.48
     - 129.7
     - 171.8
     - extracted ota, other blocks schematic
   * - wake_idd_bias
     - largest supply current in BIAS after its first 100 ns, averaged over one clock period, sequencer acting
     - at most 1.6 mA
     - 1.451
     - 1.462
     - 1.468
     - extracted ota, other blocks schematic
   * - wake_cmo
     - distance of each ota's cmo from its settled RUN value at the clamps' release, the worse ota, sequencer acting
     - at most 10 mV
     - 0.8746
     - 2.725
     - 2.725
     - extracted ota, other blocks schematic
   * - offset_cm
     - larger magnitude of the two OTAs' output common-mode errors from 0.9 V, every fixed-seed mismatch sample
     - at most 10 mV
     - 0.5296
     - 30 seeds
     - 5.507
     - extracted ota, other blocks schematic
   * - f3db_ff_1v62
     - -3 dB frequency at ff, 85 C, resistors and capacitors low, 1.62 V
     - 0.75 to 1.25 MHz
     - 1.195
     - not at tt
     - 1.195
     - extracted ota, other blocks schematic
   * - pm_diff_ff_1v62
     - phase margin of the differential loop of each OTA at ff, 85 C, 1.62 V
     - at least 55 deg
     - 77.07
     - not at tt
     - 77.07
     - extracted ota, other blocks schematic
   * - pm_cm_ff_1v62
     - phase margin of the common-mode loop of each OTA at ff, 85 C, 1.62 V
     - at least 55 deg
     - 63.87
     - not at tt
     - 63.87
     - extracted ota, other blocks schematic
   * - model_noise
     - model output noise from 1 kHz to 1 MHz against the .noise estimate of filter_core, same corner
     - at most 1 dB
     - 0.002106
     - 0.002106
     - 0.002106
     - model
   * - op_newton_ac
     - 1 when the ac bench's operating point converged by plain Newton iteration, with no gmin stepping, source stepping or transient fallback
     - at least 1
     - 1
     - 1
     - 1
     - extracted ota, other blocks schematic
   * - op_newton_noise
     - 1 when the noise bench's operating points converged by plain Newton iteration
     - at least 1
     - 1
     - 1
     - 1
     - extracted ota, other blocks schematic
   * - op_newton_loop
     - 1 when every operating point of the loop bench, one for each broken loop, converged by plain Newton iteration
     - at least 1
     - 1
     - 1
     - 1
     - extracted ota, other blocks schematic
   * - op_newton_offset
     - 1 when the offset bench's operating point converged by plain Newton iteration, every fixed-seed mismatch sample
     - at least 1
     - 1
     - 30 seeds
     - 1
     - extracted ota, other blocks schematic
   * - op_newton_ff_1v62
     - 1 when the ac bench's operating point at ff, 85 C, 1.62 V converged by plain Newton iteration
     - at least 1
     - 1
     - not at tt
     - 1
     - extracted ota, other blocks schematic
   * - op_newton_loop_ff_1v62
     - 1 when every operating point of the loop bench at ff, 85 C, 1.62 V converged by plain Newton iteration
     - at least 1
     - 1
     - not at tt
     - 1
     - extracted ota, other blocks schematic
   * - pm_cm
     - phase margin of the common-mode loop of one drawn ota with its cmfb, as an integrator with the filter's resistors, capacitors and 2 pF load, extracted
     - at least 55 deg
     - 63.93
     - 69.24
     - 74.47
     - extracted ota
