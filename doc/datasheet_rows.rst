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
     - 0.7675
     - 0.9556
     - 1.219
     - extracted ota, other blocks schematic
   * - tone_tt
     - passband gain of a 200 kHz tone through the whole macro, sequencer acting
     - -0.5 to 0.5 dB
     - -0.08635
     - -0.08635
     - -0.08635
     - extracted ota, other blocks schematic
   * - tone
     - passband gain of a 200 kHz tone through the whole macro, sequencer acting
     - -1 to 1 dB
     - -0.1221
     - -0.08635
     - -0.08254
     - extracted ota, other blocks schematic
   * - hd3
     - HD3 at 0.8 Vppd differential output, 200 kHz tone, transient, extracted OTAs
     - at most -60 dBc
     - -121.3
     - -118.9
     - -117
     - extracted ota, other blocks schematic
   * - hd3_stretch
     - HD3 at 0.8 Vppd differential output, 200 kHz tone, transient, extracted OTAs
     - at most -70 dBc, stretch
     - -121.3
     - -118.9
     - -117
     - extracted ota, other blocks schematic
   * - noise
     - integrated differential output noise from 1 kHz to 1 MHz, estimate from .noise
     - at most 150 uVrms
     - 87.73
     - 99.27
     - 110.5
     - extracted ota, other blocks schematic
   * - pm_diff
     - phase margin of the differential loop of each OTA in the filter, extracted
     - at least 55 deg
     - 77.65
     - 84.75
     - 93.57
     - extracted ota, other blocks schematic
   * - pm_cm
     - phase margin of the common-mode loop of each OTA in the filter, extracted
     - at least 55 deg
     - 64.04
     - 69.22
     - 74.36
     - extracted ota, other blocks schematic
   * - wake_diff
     - from enable until the differential output stays within 5 mV of its settled value, sequencer acting
     - at most 3 us
     - 1.814
     - 1.973
     - 2.084
     - extracted ota, other blocks schematic
   * - wake_cm
     - from enable until the output common mode stays within 10 mV of 0.9 V, sequencer acting
     - at most 3 us
     - 0.8779
     - 0.9983
     - 1.019
     - extracted ota, other blocks schematic
   * - startup
     - output common-mode error after the supply ramps up with enable held high
     - at most 10 mV
     - 0.3049
     - 0.3049
     - 1.667
     - extracted ota, other blocks schematic
   * - idd_active
     - active supply current, from a transient
     - at most 1.6 mA
     - 1.444
     - 1.444
     - 1.444
     - extracted ota, other blocks schematic
   * - idd_pd
     - powered-down supply current with the clock running, from a transient
     - at most 2 uA
     - 1.482
     - not at tt
     - 1.482
     - extracted ota, other blocks schematic
   * - offset
     - sigma of the differential output offset, untrimmed, fixed-seed mismatch
     - at most 5 mV
     - 3.323
     - 3.323
     - 3.323
     - extracted ota, other blocks schematic
   * - model_hd3
     - model HD3 against transistor HD3, same tone, same corner
     - at most 3 dB
     - 1.596
     - 1.596
     - 1.596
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
     - 0.2114
     - 0.2114
     - 0.2114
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
     - 197.2
     - 198.4
     - 199.3
     - extracted ota, other blocks schematic
   * - poly_noise
     - noise power of one res_high_po_0p35 segment of an integrator resistor against an ideal resistor of the same value, .noise
     - 0.9 to 1.1
     - 1
     - 1
     - 1
     - extracted ota, other blocks schematic
   * - wake_vcm_pin
     - largest excursion of the vcm pin from 0.9 V after enable, through the bench's 200 Ohm reference, sequencer acting
     - at most 10 mV
     - 5.705
     - 6.13
     - 6.624
     - extracted ota, other blocks schematic
   * - wake_release
     - largest excursion of the output common mode from 0.9 V after the clamps release, sequencer acting
     - at most 800 mV
     - 116.3
     - 281.3
     - 540.1
     - extracted ota, other blocks schematic
   * - offset_cm
     - larger magnitude of the two OTAs' output common-mode errors from 0.9 V, every fixed-seed mismatch sample
     - at most 10 mV
     - 0.3169
     - 30 seeds
     - 5.779
     - extracted ota, other blocks schematic
   * - f3db_ff_1v62
     - -3 dB frequency at ff, 85 C, resistors and capacitors low, 1.62 V
     - 0.75 to 1.25 MHz
     - 1.2
     - not at tt
     - 1.2
     - extracted ota, other blocks schematic
   * - pm_diff_ff_1v62
     - phase margin of the differential loop of each OTA at ff, 85 C, 1.62 V
     - at least 55 deg
     - 77.01
     - not at tt
     - 77.01
     - extracted ota, other blocks schematic
   * - pm_cm_ff_1v62
     - phase margin of the common-mode loop of each OTA at ff, 85 C, 1.62 V
     - at least 55 deg
     - 63.31
     - not at tt
     - 63.31
     - extracted ota, other blocks schematic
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
     - 63.89
     - 69.13
     - 74.32
     - extracted ota
