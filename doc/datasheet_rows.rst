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
     - 0.7571
     - 0.9572
     - 1.243
     - extracted ota and rcnet, bias and wake schematic
   * - tone_tt
     - passband gain of a 200 kHz tone through the whole macro, sequencer acting
     - -0.5 to 0.5 dB
     - 0.03417
     - 0.03417
     - 0.03417
     - extracted ota and rcnet, bias and wake schematic
   * - tone
     - passband gain of a 200 kHz tone through the whole macro, sequencer acting
     - -1 to 1 dB
     - -0.02265
     - 0.03417
     - 0.06897
     - extracted ota and rcnet, bias and wake schematic
   * - hd3
     - HD3 at 0.8 Vppd differential output, 200 kHz tone, transient, extracted OTAs
     - at most -60 dBc
     - -120.5
     - -118
     - -116
     - extracted ota and rcnet, bias and wake schematic
   * - hd3_stretch
     - HD3 at 0.8 Vppd differential output, 200 kHz tone, transient, extracted OTAs
     - at most -70 dBc, stretch
     - -120.5
     - -118
     - -116
     - extracted ota and rcnet, bias and wake schematic
   * - noise
     - integrated differential output noise from 1 kHz to 1 MHz, estimate from .noise
     - at most 150 uVrms
     - 88.87
     - 100.3
     - 111.5
     - extracted ota and rcnet, bias and wake schematic
   * - pm_diff
     - phase margin of the differential loop of each OTA in the filter, extracted
     - at least 55 deg
     - 74.84
     - 81.9
     - 90.61
     - extracted ota and rcnet, bias and wake schematic
   * - pm_cm
     - phase margin of the common-mode loop of each OTA in the filter, extracted
     - at least 55 deg
     - 63.71
     - 69.1
     - 74.39
     - extracted ota and rcnet, bias and wake schematic
   * - wake_diff
     - from enable until the differential output stays within 5 mV of its settled value, sequencer acting
     - at most 3 us
     - 1.798
     - 1.979
     - 2.126
     - extracted ota and rcnet, bias and wake schematic
   * - wake_cm
     - from enable until the output common mode stays within 10 mV of 0.9 V, sequencer acting
     - at most 3 us
     - 0.8691
     - 0.9491
     - 0.9491
     - extracted ota and rcnet, bias and wake schematic
   * - startup
     - output common-mode error after the supply ramps up with enable held high
     - at most 10 mV
     - 0.7473
     - 0.7473
     - 2.327
     - extracted ota and rcnet, bias and wake schematic
   * - idd_active
     - active supply current, from a transient
     - at most 1.6 mA
     - 1.455
     - 1.455
     - 1.455
     - extracted ota and rcnet, bias and wake schematic
   * - idd_pd
     - powered-down supply current with the clock running, from a transient
     - at most 2 uA
     - 0.3045
     - not at tt
     - 0.3045
     - extracted ota and rcnet, bias and wake schematic
   * - offset
     - sigma of the differential output offset, untrimmed, fixed-seed mismatch
     - at most 5 mV
     - 3.649
     - 3.649
     - 3.649
     - extracted ota and rcnet, bias and wake schematic
   * - model_hd3
     - model HD3 against transistor HD3, same tone, same corner
     - at most 3 dB
     - 1.441
     - 1.441
     - 1.441
     - model
   * - sndr_stretch
     - peak SNDR against input level, model
     - at least 70 dB, stretch
     - 78.72
     - 78.72
     - 78.72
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
     - extracted ota and rcnet, bias and wake schematic
   * - poly_noise
     - noise power of one res_high_po_0p69 unit of an integrator resistor against an ideal resistor of the same value, .noise
     - 0.9 to 1.1
     - 1
     - 1
     - 1
     - extracted ota and rcnet, bias and wake schematic
   * - wake_vcm_pin
     - largest excursion of the vcm pin from 0.9 V after enable, through the bench's 200 Ohm reference with 20 pF at the pin, sequencer acting
     - at most 10 mV
     - 4.083
     - 4.788
     - 4.836
     - extracted ota and rcnet, bias and wake schematic
   * - wake_release
     - largest excursion of the output common mode from 0.9 V after the clamps release, sequencer acting
     - at most 800 mV
     - 146.7
     - 228.3
     - 278.6
     - extracted ota and rcnet, bias and wake schematic
   * - wake_idd_bias
     - largest supply current in BIAS after its first 100 ns, averaged over one clock period, sequencer acting
     - at most 1.6 mA
     - 1.458
     - 1.467
     - 1.472
     - extracted ota and rcnet, bias and wake schematic
   * - wake_cmo
     - distance of each ota's cmo from its settled RUN value at the clamps' release, the worse ota, sequencer acting
     - at most 10 mV
     - 0.3697
     - 1.362
     - 1.976
     - extracted ota and rcnet, bias and wake schematic
   * - offset_cm
     - larger magnitude of the two OTAs' output common-mode errors from 0.9 V, every fixed-seed mismatch sample
     - at most 10 mV
     - 0.372
     - 30 seeds
     - 6.123
     - extracted ota and rcnet, bias and wake schematic
   * - f3db_ff_1v62
     - -3 dB frequency at ff, 85 C, resistors and capacitors low, 1.62 V
     - 0.75 to 1.25 MHz
     - 1.201
     - not at tt
     - 1.201
     - extracted ota and rcnet, bias and wake schematic
   * - pm_diff_ff_1v62
     - phase margin of the differential loop of each OTA at ff, 85 C, 1.62 V
     - at least 55 deg
     - 74.25
     - not at tt
     - 74.25
     - extracted ota and rcnet, bias and wake schematic
   * - pm_cm_ff_1v62
     - phase margin of the common-mode loop of each OTA at ff, 85 C, 1.62 V
     - at least 55 deg
     - 63.54
     - not at tt
     - 63.54
     - extracted ota and rcnet, bias and wake schematic
   * - model_noise
     - model output noise from 1 kHz to 1 MHz against the .noise estimate of filter_core, same corner
     - at most 1 dB
     - 0.001012
     - 0.001012
     - 0.001012
     - model
   * - op_newton_ac
     - 1 when the ac bench's operating point converged by plain Newton iteration, with no gmin stepping, source stepping or transient fallback
     - at least 1
     - 1
     - 1
     - 1
     - extracted ota and rcnet, bias and wake schematic
   * - op_newton_noise
     - 1 when the noise bench's operating points converged by plain Newton iteration
     - at least 1
     - 1
     - 1
     - 1
     - extracted ota and rcnet, bias and wake schematic
   * - op_newton_loop
     - 1 when every operating point of the loop bench, one for each broken loop, converged by plain Newton iteration
     - at least 1
     - 1
     - 1
     - 1
     - extracted ota and rcnet, bias and wake schematic
   * - op_newton_offset
     - 1 when the offset bench's operating point converged by plain Newton iteration, every fixed-seed mismatch sample
     - at least 1
     - 1
     - 30 seeds
     - 1
     - extracted ota and rcnet, bias and wake schematic
   * - op_newton_ff_1v62
     - 1 when the ac bench's operating point at ff, 85 C, 1.62 V converged by plain Newton iteration
     - at least 1
     - 1
     - not at tt
     - 1
     - extracted ota and rcnet, bias and wake schematic
   * - op_newton_loop_ff_1v62
     - 1 when every operating point of the loop bench at ff, 85 C, 1.62 V converged by plain Newton iteration
     - at least 1
     - 1
     - not at tt
     - 1
     - extracted ota and rcnet, bias and wake schematic
   * - pm_cm
     - phase margin of the common-mode loop of one drawn ota with its cmfb, as an integrator with the filter's resistors, capacitors and 2 pF load, extracted
     - at least 55 deg
     - 63.81
     - 69.26
     - 74.59
     - extracted ota
   * - centroid
     - largest centroid offset of a common-centroid group of the drawn ota
     - at most 0.1 um
     - 0
     - 0
     - 0
     - extracted ota
   * - cap_asymmetry
     - largest p/n difference of a differential net's wiring capacitance, extracted
     - at most 2 %
     - 1.257
     - 1.257
     - 1.257
     - extracted ota
   * - coupling_asymmetry
     - largest p/n difference of a differential net's coupling to any one other net, in percent of its wiring capacitance
     - at most 2 %
     - 1.397
     - 1.397
     - 1.397
     - extracted ota
   * - f3db
     - -3 dB frequency, untrimmed, of the filter with the drawn and extracted integrator network
     - 0.75 to 1.25 MHz
     - 0.7862
     - 0.9572
     - 1.201
     - extracted ota and rcnet, bias and wake schematic
   * - rcnet_centroid
     - largest centroid offset of a common-centroid group of the drawn network (R1 to R4 p against n, and C1P, C1N, C2P, C2N as one group)
     - at most 0.1 um
     - 0
     - 0
     - 0
     - extracted rcnet
   * - cap_asymmetry
     - largest p/n difference of a differential net's wiring capacitance, extracted
     - at most 2 %
     - 0.5819
     - 0.5819
     - 0.5819
     - extracted rcnet
   * - coupling_asymmetry
     - largest p/n difference of a differential net's coupling to any one other net, in percent of its wiring capacitance
     - at most 2 %
     - 1.706
     - 1.706
     - 1.706
     - extracted rcnet
   * - rcnet_match
     - largest relative p/n difference of R1 to R4, C1 and C2 from the extracted network's port admittances at 1 MHz, summing nodes at 0.9 V
     - at most 0.1 %
     - 0.01098
     - 0.01232
     - 0.01393
     - extracted rcnet
   * - sum_wiring
     - largest wiring capacitance of a summing node to everything else in the drawn network
     - at most 100 fF
     - 96.71
     - 96.71
     - 96.71
     - extracted rcnet
