Design failures
===============

Each entry is a failure met while the first transistor filter was built, with its cause and the fix. Figures are from schematic runs at the corner named.

Common-mode loop phase margin of 24 degrees
   The first cmfb fed a 10 uA cmo diode that mirrored five times into the fold sinks, so the sinks' gate capacitance put a pole near 13 MHz inside the common-mode loop (loop bench at tt). The cmo diode now carries 40 uA through a 2:1 mirror from the error amplifier, the sinks mirror it 1.56:1, the error-amplifier pair runs at a low gm, and Cc grew from 2 pF to 2.6 pF. The common-mode margin is 72 degrees at tt.

Output common mode 80 mV high
   The pmos mirrors were 0.5 um long and their reference diode sat at 1.1 V while the fold sources sat at 0.2 V, so the sources gave 21% less than their ratio and the error amplifier ran out of range (operating point at tt). Every mirror reference is now cascoded like its copies (vbn, vbp and vbcm), the pmos mirrors are 2 um long, and the ratio of sink to cmo diode is set so that the pair is balanced at vcm. The output common mode is within 9 mV of 0.9 V at the three corners.

A deadlock of the cascoded references
   Cascoding the vbp branch with vcn while vcn was generated from vbp gave a state with no current in either. vcn is now fed by an lvt mirror of the vcp diode, which depends only on vbn, and vbn cannot stay at zero while ibias flows.

Integrated noise of 240 uVrms
   Flicker noise of the 10 x 0.5 um input pair and of the 10 x 0.5 um fold sinks dominated up to 1 MHz (noise bench at tt, against 150 uVrms). The input pair is now 166 x 0.8 um in weak inversion and the sinks 20 x 2 um. The figure is 99 uVrms at tt.

Offset sigma of 5.2 mV
   The 30-seed run at tt gave 5.22 mV against 5 mV. Runs with one group of devices made very large showed that the lvt input pair and the pmos fold sources carried most of it. The input pair area went from 80 to 133 um2 and the fold sources from 72 x 1 um to 144 x 2 um. The figure is 3.65 mV on the 30 seeds before the last resize. The tail current fell from 80 to 60 uA to keep the fold source above the tail (see the next entry), which costs some gm1.

A second stable state with the outputs low
   The operating point of the ac bench settled with every output near 15 mV: the input pairs were off, the error amplifier steered its whole tail into the cmo diode, and the sinks still took less than the fold sources. The sink-to-diode ratio had been raised to centre the common mode, which left the pair unbalanced at vcm and spent the margin. The cause was a mistaken direction of that trim. With the pair balanced at vcm the sinks can take twice their nominal current, which exceeds the fold source as long as the fold source exceeds the tail, so the tail went to 60 uA against 90 uA of fold source. A transient from every output at 0 V now recovers at tt, ss and ff.

Common-mode feedback tail out of saturation at the slow corner
   The 2.5 x 1 um lvt error-amplifier pair needs 0.75 V of gate drive, which left the tail 0.14 V at ss and -40 C. The tail is now 63 x 2 um, so its saturation voltage is under 0.1 V.

Sequencer stopped in OFF at the fast corner
   The supply bench at ff_85C_1v98 showed 11 uA active current, with pd still high, although the same netlist woke at tt. The kit cells' transients were resolved with a 1 ns step limit, and a flop missed its edge. Every bench that carries the sequencer now limits the step to 0.1 ns, at about two to four minutes a run.

Sequencer benches too slow with a 0.1 ns step limit
   The five macro transients took 31 to 42 minutes a corner on the schematic. They now use the KLU solver and a 10 ns step limit (2 ns in the tone bench, for its 5 MHz tone), and the clock source's breakpoints with trtol=0.2 (default 7) resolve each edge of the cells. Runs of 4 us of the supply bench were compared edge by edge with 0.1 ns runs at tt, ff and ss, at 85 C and -40 C. With the default trtol the flops missed or gained edges at ff and ss, and with trtol 2 at ff and tt. With trtol 1 and below every edge was kept, within 0.14 ns. The tone bench measures from 4 us, where the 0.1 ns runs give the gain within 0.0001 dB of the figure from 5 us. The 0.1 ns runs overstated the current of the clock gate's clock pin by 13 to 17% at tt and ff against 0.01 ns runs, so the powered-down current moved from 0.197 to 0.172 uA at tt and from 1.417 to 1.391 uA at ff (schematic). The supply bench uses trtol=0.1, which keeps that current within 0.5% of the 0.01 ns runs. A corner now takes 9 to 10 minutes on the schematic, and about 20 minutes of one core with the extracted ota.

Sequencer powering up in RUN
   With en high during a supply ramp the flops come up at random, and a state code of RUN stopped the clock gate with whatever the output flops held, so pd or rst could stay high beside ready. The gate now stays open until the state is RUN and every output holds its RUN value, and a RUN with other outputs restarts from OFF. Icarus runs of every state code and output combination reach a consistent RUN, on the RTL and on the gate netlist.

Loop margin undefined at the ota pins
   The return ratio taken at an ota's output pins in the biquad passes through 180 degrees below 100 kHz, because the loop through the other integrator and the crossed feedback is a double integrator there. The first measurement required the phase to start near 0 degrees and refused these loops. The margin is now 180 degrees plus the phase at the crossover taken in (-360, 0], and a 300 us transient of the same circuit confirmed that the common-mode loop is stable.

GBW below the planned 50 MHz
   Cc grew to 2.6 pF for the common-mode margin and the tail fell to 60 uA, so gm1/Cc is 44 MHz at tt rather than 50 MHz. The resistors were kept, and f3db is 0.96 MHz at tt, 0.79 MHz at ss and 1.21 MHz at ff, inside the row. The sizing code uses the 44 MHz figure, so the input pair's fT of 0.18 GHz meets four times GBW.

f3db outside its row at the ends of the temperature range
   With the row run at -40, 25 and 85 C at every corner, the ac bench gave 0.739 MHz at ss with the passives high at 85 C and 1.281 MHz at ff with them low at -40 C (schematic). The kit's RC spread from low to high is about 1.67:1 against the row's 1.667:1, and the body of res_high_po drifts by +0.51e-3/K. Integrator resistors of 0.35 um instead of 0.69 um gain more from the edge bias, which moves against the sheet corner, and brought the spread to 1.672:1 (0.752 and 1.257 MHz), still outside. The kit models the ends of a res_high_po without drift, so R3 and R4 were made of eight 0.35 um segments each, which puts about a third of their value in ends and cuts their drift by as much, while R2 stayed one strip. Q follows R2/sqrt(R3 R4) and so rises with heat, where f0 falls. The ends carry a mismatch of 6.3%/sqrt(w) each in the kit's model, and the f3db sigma over the 30 seeds at tt rose from about 0.5% to 2.1%, so R3 and R4 are now four parallel strings of 32 segments and R2 four strings of four strips, which brought it to 0.44%. R1 is eight segments, so that the gain tracks R3. The nine points now lie from 0.767 to 1.218 MHz (ac bench, schematic), 2.3% and 2.6% inside the limits.

Output stage overpowering the wake clamps
   During BIAS and CM the output stages drove the clamped outputs to about 1.4 V and then to the low state of R5 for about 0.6 us, and the vcm pin followed (wake bench, schematic). A header pmos on each second-stage load and a pull-down on each driver gate, both driven by clamp, now keep the whole output stage off while the clamps hold. The vcm pin still moved by 24.5 mV at tt, because charge reaches the clamped outputs while the bias lines ramp in BIAS and no output stage absorbs it. The clamps now reach the pin through 50 kOhm with 3.6 pF of MIM on the clamp side, so that charge reaches the pin over about 0.2 us. The pin then moved by less than 1 mV at tt, ss and ff, and after the cmfb's resize (C5) by 5.0 to 5.2 mV (wake bench, extracted ota). At release the loads start before the drivers' gates have risen, so the output common mode rises toward vdd for about 50 ns before the Miller loop takes over, by 865 mV at ff, 822 mV at tt and 718 mV at ss (wake bench, extracted ota) against the 800 mV of the row wake_release. A soft start of the headers through an RC of 14 ns or 27 ns left 784 mV and 764 mV at ff (schematic), one of 85 ns made the common-mode loop ring, and driver footers with the driver gates precharged from a replica coupled 1.5 V onto the clamped outputs through Cc during BIAS and dipped them to 0.16 V at release. None of these is in the design.

   The fourth attempt keeps the output stage running in BIAS with each driver diode-connected. Two lvt switches in series, on clamp and on pd_b, tie each output to its driver gate in BIAS only, the headers are gone, and the driver-gate pull-downs act on pd alone. The loads then run into their own drivers at the drivers' operating point, about 0.55 to 0.75 V, and the clamps carry only the few microamperes that 50 kOhm passes from the vcm pin. At release the driver gates need not rise, and the output common mode moves by 281 mV at tt and 541 mV at ff (wake bench, extracted ota) and by 107 mV at ss (schematic ota). The vcm pin moves by 5.7 to 6.7 mV. The remaining excursion comes from the cmfb, which saturates while the outputs sit below 0.9 V in BIAS and pulls the driver gates down for a while after release.

A wake bench that measured the output common mode twice
   The first wake runs after the clamp repair printed the same excursion for the vcm pin as for the outputs. The deck computed the pin's vector after a vector of its own named vcm, so v(vcm) returned the output common mode. The pin's vector is now taken first.

Output common mode spread of 10 mV sigma
   Over the 30 seeds at tt the output common mode had a sigma of 10.3 mV, and -3.6 mV of systematic error (offset bench). Runs with the mismatch of one group of devices removed at a time showed the cmfb's M5, its pair, its M6 and the bias mirrors as the largest shares, because the error amplifier's pair ran in strong inversion and divided every current error of the cmo path by a small gm. M6 also saw 0.16 V more drain voltage than M5, and the old cmfb tail sat near triode. The pair now runs at gm/ID near 20 with 144 um2 per device (96 x 1.5 um), the pmos mirror is 1:1 at longer gates, and a lag in the sense network (400 kOhm per side with 1.2 pF to vss) holds the common-mode crossover near 9 MHz. Every seed now lies within 6.7 mV (schematic) and 5.2 mV (extracted ota) of 0.9 V.

Reference starved at the slow corner
   At ss and -40 C the nfet switch in series with ibias had its source at 0.73 V and barely conducted, so the ibias pin rose to 1.51 V, the bench's mirror left saturation and the reference fell to about 8 uA. The switch is now an lvt device of twice the width.

Stale cmfb in the ota netlist
   xschem copies the cmfb subcircuit into the ota's netlist, but the make rule for the ota's netlist did not depend on the cmfb schematic, so runs after a cmfb change used the old cmfb. The rule now depends on it.

Offset margin after the cmfb resize
   The offset sigma over the 30 seeds at tt moved from 3.90 mV to 4.59 mV (schematic), because the kit draws mismatch in instance order and the new devices changed every draw. Runs with one group's mismatch removed gave the fold sources the largest share, about 3.3 mV at the output, then the input pair (2.9 mV) and the fold sinks (2.3 mV). The fold sources and their references in the bias cell moved from L=2 to L=3 at the same inversion level, which gave 4.00 mV on the schematic and 2.86 mV with the extracted ota.

Latch-up distance in the taller pmos row
   With the fold sources at L=3 in eight fingers of 26.9 um, the middle of the pmos row lay more than 15 um from the n-tap ring (LU.3, 68 errors). The fold sources are now twelve fingers of 17.9 um, as tall as the loads.

Metal slivers and via enclosure in the first layout
   Gate rows placed at fixed offsets from the gencells' bounding boxes landed up to 0.18 um off on the cells that are not symmetric in their box, and left metal1 slivers (met1.1, met1.2). A via1 on a 0.23 um source strip lacked its metal1 enclosure on two sides (via.5a, 865 errors in Magic). The script now measures each generated cell's diffusion and contact extents, and sets every via1 on a 0.32 um pad.

Sense resistor leads too close to a MIM plate
   The first stacked cmfb sense resistors rose on metal3 about 0.75 um from the bottom plate of their capacitor (capm.2b_a, capm.11). The leads now step out on metal2 to 1.25 um clear of the plate.

Operating points only through stepping
   The ac, noise, loop and offset benches reached their operating points through gmin or source stepping, and the loop bench at tt and at ff -40 C only through the transient fallback (design review C3). Plain Newton iteration here means ngspice's first attempt, with no gmin stepping, source stepping or transient fallback after it (checked with gminsteps and srcsteps set to 0, and by the notes that ngspice writes when it falls back).

   The first attempt found a starved reference at ss and -40 C, fixed by the lvt ibias pass switch above. Plain Newton still failed at every corner.

   The second tried initial guesses. A .nodeset of the five bias lines does not converge, guesses of 2 to 9 nodes all fail, and a guess of 21 nodes (bias lines, signal nodes at vcm and both cmo nodes) fitted against vdd converged in 8 of 9 cases but not at ff -40 C. A guess of all 54 named nodes of the core, taken from the converged solution at tt and 25 C, converged at 8 of the 10 points of the ac bench and failed at ss 25 C and ss -40 C. These guesses pinned the nodes inside stacks as well, and the ones referred to vdd were not moved with it.

   The third looked for a weak state on the ac bench at tt. The bias cell alone on the bench's reference fails, and converges in 11 iterations once its five off power-down switches are removed, or with an ideal 10 uA reference. One ota with ideal bias lines and resistive feedback converges in 28 iterations with both of its loops open and fails with either loop closed. Node damping, a 1 TOhm shunt on every node, an ideal reference and 1000 iterations do not converge the core, while dynamic source stepping does (970 iterations at tt), so the solution has no fold along the supply. A finding of that attempt does not stand: a piece of seven transistors of the bias cell whose convergence seemed to hang on one power-down switch's width had its nmos bodies on a node that nothing drove.

   The fourth attempt traced the iteration. An ngspice 45.2 built on this machine from its public source, with one print added to its Newton loop (a tool for this search only, not part of the project), gave each iteration's largest node step. On the ac bench at tt the steps run to 55 kV in the second iteration and then cycle between hundreds of volts and the rails at nodes such as the bias cell's cascode source p4 and the ota's folded branches. Small decks found the cause (all with the kit's models, plain Newton):

   - a pmos current source into the bias cell's self-cascoded nmos diode (the vbn and vbcm structure: the lower device's gate on the upper device's drain) fails, with the source 1 to 3 um long; the same diode fed by an ideal current source or a resistor converges in 5 to 8 iterations, and so does a plain diode or a cascoded pmos source into a plain diode (tests/cases/opcheck_selfcascode.sp is the failing deck);
   - the trace of that deck shows the mechanism. ngspice starts every transistor half on; once the lower device is turned off in an iteration, the node carries the source's 10 uA through nanosiemens, the step goes to 88 V, the limiting of each transistor bounds that transistor's own voltages but not the node, and the iteration cycles. Node damping acts only on steps over 10 V and scales them by no less than 0.1.

   So there is no degenerate state: the core is a chain of such nodes, a transistor current source into a transistor that the iteration has turned off, and plain Newton from ngspice's own start does not converge on it. Changing the three self-cascoded diodes of the bias cell to plain diodes (a try on copies of the decks, not kept) let tt converge in 93 iterations and not the other corners, and the cmfb's cmo diode is the same structure, so the fix is a guess, not a change of the circuit.

   The guess is a .nodeset in filter_open (spice/filter_core.spice) with its reason beside it: the signal nets at the common mode from the vcm pin, the nmos gate lines and each driver's gate net at their values at tt, 1.8 V and 25 C rounded to 10 mV, and the pmos gate lines and the cmfb's pmos diodes at their drop below vdd. The nodes inside stacks are left free: with them pinned at tt values ss at -40 C failed again, and without the cmfb nodes three points of the ac bench and one each of the noise and loop benches fell back to gmin stepping. With the guess, every operating point of the ac bench at its 10 points, the noise and loop benches at their corners and the offset bench's 30 seeds converges by plain Newton in 13 to 29 iterations, the guess's own included (copies of the CI run's decks with the guess added), and so do the ac, noise and loop benches at the five crossing corners of records/crossings.toml (signoff sim, extracted ota). The figures are unchanged: the ac responses differ by at most 2e-4 of their value, the offsets by 0.4 uV. Each bench's post script mellow.measure.opcheck reads ngspice's log, and the rows op_newton_ac, op_newton_noise, op_newton_loop, op_newton_offset and the two at ff 1.62 V hold it in CI. The guess names the cmfb's nets as the extraction names them (xcmfb_vs, xcmfb_xa, xcmfb_xb); a run with --schematic names them xcmfb.vs and so on, and ngspice warns that those three guesses name no node and ignores them.

Routed sequencer with its ports in another order
   OpenROAD writes the routed module's ports in alphabetical order, while mellow_biquad instantiates the sequencer by position in the order of the RTL. The first conversion of the routed netlist would have put clamp on the clk node and clk on the clamp node. The converter now takes the port order from the synthesised netlist (--ports-from) and stops when the two port lists differ.

Noisy nested sweep of the ota stages
   A two-dimensional nested dc sweep of the stage currents gave a residual of 2e-8 A and cubic coefficients that moved by about 50% between fits, while one-dimensional sweeps through the same points fit to 1e-13 A. The cause in the nested sweep was not found. The model bench now sweeps lines through the operating point, each in its own dc analysis at abstol 1e-14.

Stage sweeps that ran only once
   Vectors composed in a .control block after the first analysis are not seen by later plots, so the sweep of the second stage ran once and the model read the first stage's data for both. Every vector is now composed before the first analysis, and a log line saying that a vector is not available fails the bench.

Admittance runs with no drive
   An alter of a port's ac magnitude inside a foreach did not take the loop variable, so every admittance run of rcnet came back as zeros. The deck alters each port by name, and the reader refuses a port with no conductance.

Floor record too tight to converge
   The first record of the model's numerical floor, at reltol 1e-8 and abstol 1e-16, found no operating point at one sweep point and stopped the bench. The record now tightens the bench's tolerances tenfold, to reltol 1e-7, vntol 1e-11 and abstol 1e-15.

Every point of the stage sweeps through gmin stepping
   Each point of the model's dc sweeps with forced inner nodes needs gmin stepping, for the reason found under operating points above (the guesses in filter_open do not reach these decks, which hold the bias cell and one ota), which costs about 0.2 s a point and most of the bench's time.

Ready before a valid output on a slow supply ramp (open)
   With en high through a supply ramp of 10 us or 100 us, the sequencer finishes its 2.45 us wake-up while vdd is still 1.25 V or 0.86 V, so ready rises 1.5 us or 15.6 us before the differential output settles, and the startup measure withholds cm_error_mv (records-startup at tt, doc/records.rst). Nothing in the macro senses the supply. A supply-good signal that holds the sequencer in reset, or a rule that en rises only once vdd is in range, is an architecture change for review, and nothing was tried. The case is listed in signoff/pending as startup_slow_ramp.

Fast charge holding vbp at three times its level
   The fast charge pulled 80 uA (MF2) from vbp through the MP1 diode for the whole of BIAS, so vbp sat at the 120 uA level (0.426, 0.176 and 0.681 V against 0.577, 0.302 and 0.849 V in RUN at tt, ss and ff), every pmos copy carried about three times its current and the core drew 4.1 to 4.3 mA static in BIAS (operating points of filter_core on the schematic, from a deck outside the project). fc also fell on the clock edge that released the clamps. A pmos of twice MP1 (MF3) is now switched onto vbp by MF4 together with MF2, so the added current raises the slew of the line but the diode sits at its own current density, and fc is high for the first 6 of the 12 BIAS cycles, so the fast charge ends 300 ns before the clamps release. vbp in BIAS now lies within 3 mV of its RUN value and the static BIAS current is 1.55 mA at tt with fc high and 1.45 mA after it (operating points of filter_core on the schematic, from a deck outside the project).

Common-mode loop latched in BIAS
   With each driver diode-connected in BIAS, more fold-sink current lowers the output instead of raising it, so the common-mode loop's sign is inverted and the cmfb ran to its rail (cmo 1.06 to 1.25 V against 0.77 to 0.81 V in RUN, schematic operating points), and the clamps released a railed loop (cmo 250 to 813 mV from its RUN value at release, wake bench, extracted ota). An lvt switch on clamp (cmfb M9) now ties the sense node vs to vcm while the clamps hold, so the error amplifier's pair is balanced and cmo, which filter_core ties to cmi, holds its RUN value with the loop open. At release cmo lies within 3 mV of its RUN value (row wake_cmo, CI run on commit 03bca23), and the output common mode moves by 69 to 172 mV after release against 116 to 540 mV before (wake bench, CI run on commit 03bca23).

Fold cascodes leaking in power-down
   In power-down M10A/B pulled each fold node fp to vdd while M8A/B held the driver gate gp at vss, so the lvt cascodes M3A/B held the whole supply with gate and source at vdd and drew 1.165 uA of the 1.206 uA of static analog current at ff, 85 C, 1.98 V (operating point of filter_core on the schematic, from a deck outside the project). M10A/B are removed. fp now floats near 0.5 V in power-down and reaches its RUN level about 240 ns into BIAS, well before the clamps release (a wake run with the schematic ota at tt, outside the project), and the static analog current at that corner is 0.036 uA.

MP2 out of saturation at the low supply
   MP2, which feeds the vcn diode, copied the lvt vcp diode MP3, whose overdrive of 0.5 to 0.69 V is what puts vcp below the fold sources. At 1.62 V MP2 was 0.04 to 0.20 V short of saturation at every corner and carried 8.5 to 8.8 uA, so vcn followed vdd (operating points of filter_core on the schematic, from a deck outside the project). MP2 now mirrors a diode of its own at low overdrive (MP5 on line vcq, fed by an uncascoded vbn unit MN6, pulled off in power-down by MS6), which depends on vbn alone and so cannot deadlock with the cascoded references. MP2 has 0.25 to 0.30 V of margin at 1.62 V and carries 9.8 to 10.0 uA.

MN2C in triode when slow and cold (open)
   The cascode MN2C of the vbp reference runs in triode at ss, -40 C and 1.62 V (0.053 V across it against a saturation voltage of 0.145 V, operating point of filter_core on the schematic from a deck outside the project), before and after the repairs above, while MN2 below it keeps 0.14 V of margin and carries its 39.5 uA. vbp is 0.30 V there, so saturating MN2C needs vcn at about 1.06 V or less, while the cmfb's cascode M8 over M7 needs 1.07 V or more. A short MN2C (L = 0.15 um) gave -0.002 V and cut MN2's margin to 0.08 V, and was not kept. The rows hold at that corner, and the case stays open for the bias cell's layout.

Same-net metal3 stubs too close in the ota layout
   Removing M10A/B and widening the n row for the cmfb switch left two outp stubs on metal3 0.09 um apart (m3.2). The drawing script now joins stubs of one net that end closer than the spacing rule.

The landed resistor unit under the kit's per-device models
   The kit's standard ngspice library models each fixed-width res_high_po with body and end voltage coefficients, and the cubic term of its end resistance raises a negative quantity (the voltage across the device less 1.7 V) with pow(x, 3), which ngspice evaluates as the cube of the magnitude (pow(-2, 3) gives 8 in ngspice 45), so that term takes the wrong sign. Under those models the landed 0.35 x 1.02 um unit reads about 6% above the combined models that sign off, moves by 30% at the resistor corners, and the whole filter gave -60.8 dBc of HD3 at 0.8 Vppd and an f3db 8.4% low at tt (filter_core hd3 and ac decks of records-resistors). R1, R3 and R4 are now strings of one 0.69 x 3.52 um unit, four strings in parallel, whose two models agree within 0.3% at tt, and R2 is two 5.73 um strips in series. The narrow unit's ends, about a fifth of its value, still carry no temperature coefficient in the combined models, and the wide R2 drifts with the body and moves most at the resistor corners, so Q rises where f0 falls (architecture, Filter and Budgets). Three networks were tried, each on the ac bench at the nine points (combined models, extracted ota) and records-resistors at tt, ss and ff:

   .. list-table::
      :header-rows: 1

      * - Network
        - f3db, nine points, combined (MHz)
        - f3db, per-device against combined, tt
        - HD3, per-device, tt, ss, ff (dBc)
      * - 0.69 x 2.62 um unit, R2 four 5.73 x 45.08 um strips
        - 0.762 to 1.229
        - -1.54%
        - -85.8, -80.8, -95.5
      * - 0.69 x 3.52 um unit, same R2
        - 0.760 to 1.236
        - -0.76%
        - -88.3, -83.0, -98.2
      * - 0.69 x 3.52 um unit, R2 one 5.73 x 184 um strip
        - 0.760 to 1.235
        - -0.63%
        - not run

   The kept network is the second unit with R2 as two strips of 91.45 um, which can be drawn in common-centroid order. The drawn network splits each of them into three strips of 29.68 um, whose shorter bodies take back the added heads (10.51 kOhm extracted against 10.50 kOhm), so that R2 fits beside the strings. It trades about 0.4% of the combined f3db margin against the first for agreement of the two models within 1%. With a single width for every resistor the nine points spread from 0.734 to 1.281 MHz (1.41 um units, a screen outside the project). With the per-device models f3db misses its row at ss and ff, because those models move every unit by about 17% at the resistor corners (listed in signoff/pending as f3db_perdevice).

Model tests that checked no noise density
   pytest's approx adds an absolute tolerance of 1e-12 by default, which is wider than any noise density, so the tests of the resistor noise and of the noise fit's white and flicker terms passed with kT doubled, and doubling the OTAs' noise term in the model left every model test passing. Those tests now use an absolute tolerance of zero, and a known-answer test of the OTA noise term compares the model's output density in an ideal network with noise gains worked out from its nodal equations. Doubling or dropping the term, or swapping the two OTAs' densities, each fails it (planted in a scratch copy).

ready ahead of the output when ibias arrives late (open)
   With a 1 us supply ramp, en high and ibias reaching its 10 uA 1.01 us after the ramp, at tt, the fast charge and the clamps have ended before the reference arrives. The output common mode falls to 8 mV and swings to 1.80 V during SETTLE, ready rises at 1.90 us after the ramp while the common mode is still 0.86 V high, and the differential output is within 5 mV of its settled value only from 2.77 us (records-startup-late). The macro then recovers to the same 198.42 mV and 899.70 mV as with the reference on time. The sequencer counts clock cycles and nothing in the macro senses ibias or the bias lines. A bias-good input or a rule that en rises only once ibias is present is an architecture change for review, and nothing was tried. The case is listed in signoff/pending as startup_late_ref.

A weak reset at low supply that left the sequencer in SETTLE
   Once the startup bench ramped the logic drivers with vdd, en reached the sequencer about 0.2 V behind vdd, so en was low against the logic for the first 0.65 us of the ramp and reset the flops at 0.6 to 0.8 V of supply. At ss and -40 C the reset flops cleared there, but the set flops (pd, clamp, rst and state[1]) did not set, so the register left the ramp as 000, which was then SETTLE with SETTLE's outputs. The sequencer ran 28 cycles of SETTLE and raised ready 1.15 us after the ramp, while the bias lines were still charging and the output common mode went to 1.6 V, so the startup measure withheld cm_error_mv (startup bench at ss_n40C_1v62 in the CI run on commit 489d8b2, the only row that failed there). Every flop of the sequencer now resets to 0: OFF is the all-zero code (BIAS 001, CM 011, SETTLE 010, RUN 110), and pd, clamp and rst are kept as their complements pd_b, clamp_b and rst_b. The same ramp then leaves OFF and runs the whole sequence, and ready rises 2.15 us after the ramp with the output valid from 1.82 us (startup bench at ss_n40C_1v62, signoff sim on commit e070fa3).

Matched groups of the first ota layout that were not common-centroid
   The first drawn ota placed each row by repeating its left half on the right, so the fingers read from its GDS put the centroids of M2A and M2B 20.99 um apart, M7A and M7B 19.57 um and M5A and M5B 4.4 um, and one half of every differential pair ran on metal2 beside single-ended tracks while the other ran on metal4. The extracted wiring capacitance of sp and sn differed by 26.3% and a single coupling of sp and sn by 31.5% (matching bench on commit 55391c2, extracted). Each row is now the mirror image of its left half about the cell's axis, with side A's single devices swapped for side B's, so every group is common-centroid, and the halves of each pair lie side by side on metal2 over one span.

Wiring asymmetry of the redrawn ota
   In the mirrored drawing the port tracks ran from their stubs to the right edge only, so only right-half stubs crossed them (da and db 3.6% apart), the fold nodes' stubs ran the whole channel beside the nmos row's stubs of other nets (fp and fn 2.8%), and xa and xb differed by 29.2% because xb also carries the gates of CM2 and CM6. Port tracks now run from edge to edge and every other track spans symmetrically about the axis, fp and fn run next to the pmos row, the B unit of each pair takes its stubs in the mirrored order of the A unit, and xa carries matching stubs beside the vcm and vs tracks and over CM4's dummies. A first try that ran xa under other tracks on metal1 was dropped, because metal1 over field adds about 90 aF/um to the substrate (8% on vss). The worst figures are 0.52% and 1.34% (matching bench, extracted).

Summing-node wiring of 150 fF in the first drawn rcnet
   sum1p ran in two resistor channels, two capacitor channels and down a spine the cell's height, 68 fF of it to vss, 18 fF to sum1n beside it, and 39 fF to o1p, most of which Magic counts from each MIM unit's full-length metal4 contact over the bottom plate, about 5 fF a unit (rcnet_match bench, extracted, against the architecture's budget of 100 fF). C1 now fills the middle rows of the array, so sum1 needs one capacitor channel and its spine stops halfway, vss shields separate the pairs on the edge spines, each string's summing end faces its own spine, and each top contact is cut to 2 um at its strap. The worst node has 89.4 fF.

Shorts and merged devices in the first rcnet LVS
   With every summing end on one side, the stubs of an upper and a lower string to opposite slots met at one x on metal1 and shorted sum1p to sum1n and sum2p to sum2n, and a taller channel put the o1 tracks on R2's metal2 joins, so LVS saw R2N as one 182.9 um device. The lower row of each pair is now shifted by one strip, and that channel keeps two empty slots.

Coupling asymmetry in the rcnet resistor rows
   With ABBA in both rows of a pair, the p strings' end strips sat next to the vss dummies and the n strings' next to internal nodes, so sum1p had 2.7 fF more to vss (about 3%). Packing the input channel put inp next to o2n with no counterpart beside inn (12.6%). The rows now run ABBA and BAAB, and the input channel keeps 8 um of empty slots. The packed channel is kept as the planted fault layout_rcnet_packed_channel.

Opens, shorts and rule errors while the ota was compacted
   With the lower channel gone and the nets moved to metal4 tiers over the rows, a passive's vss stub found a shield track in the tier, which takes no via, and left CS3's bottom plate open in LVS. Pin risers between the Miller capacitors broke capm.2b and capm.11, stubs whose terminal sat on its track were below the metal3 area rule, and stubs of gp and outp met where the passives' stubs rose under the devices' ones. vss stubs of the passives now go to the vss band, the risers run over the sense resistors, every stub is at least 0.4 um long, and gp and gn run in the channel beside fp and fn.

Wiring asymmetry of the compacted ota
   Nets of the nmos row that crossed up to the pmos row's tier ran beside one half of a pair's stubs only, which put gp and gn 4.0% apart to vbn and cmi, fp and fn 2.0% to tail and xa and xb 5.6% to ctail, and zp and zn, nested around rsa and rsb and unlabelled, were 11.7% apart (matching bench, extracted). The nmos row's nets now run in their own tier, zp and zn and rsa and rsb each lie between shields with their labels, and the matching span of xa was shortened from 120 um to 103.4 um for its new neighbours. The worst figures are 1.26% and 1.40%, rsa and rsb included.

Opens and shorts while rcnet was compacted
   Channel tracks crossed R2's middle heads and their metal2 jumpers shorted sum1p to o1n and o2p, nesting the o1 and o2 pairs in one channel lined up stubs of opposite rows on metal1, and a crossover point off the 5 nm grid shrank a via1 below its cut, so Magic wrote no cut and two R4P strings were left open (rcnet_match 66%). R2's middle heads now lie level with a row that no track crosses, o2 stays above o1 with a gap, and crossover points are snapped to 10 nm. Spines on a 1.2 um pitch put sum1p at 100.8 fF, so they stay 1.6 um apart (96.7 fF).
