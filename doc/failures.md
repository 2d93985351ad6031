# Design failures

Each entry gives what failed, its cause and the fix now in the design or its benches.

## Controller hung ngspice through d_cosim

The first wrapper gave d_cosim one 74-bit output vector. ngspice ran at full load and never advanced once any output bit between 10 and 31 was set, and bits above 31 never reached the bridges. The Icarus shim of ngspice 45 (ivlng) keeps one 32-bit word for each port. The wrapper now has three output ports of at most 32 bits each (control, selects and status).

## Every clock edge counted twice

In the first co-simulation the calibration ended after 31 cycles instead of about 61. The adc_bridge on the clock had different low and high thresholds, so it passed X while the edge crossed the band between them, and Icarus treats both 0 to X and X to 1 as rising edges. Every bridge into the controller now has equal low and high thresholds at half the supply.

## Timestep too small at the first controller event

The adc bench stopped 17 ns into the transient with a timestep too small. At time zero every dac_bridge output stands at 0, and a few nanoseconds later all the reset values of the controller arrive together, so some thirty kit buffers and the sampling booster switched at once with 20 ns input edges. The bridges now have 100 ns edges, and the kit buffers in the analog top still give the blocks their own sharp edges.

## Timestep too small at clock edges and decisions

This entry describes the first landing. After the repairs below (thick-oxide input pair, untimed tail, buffered latch, gmin of 1e-15 S and short steps through every decision), no run of the adc, offset, memory or hold bench stopped at any corner.

With the controller running, every adc run stopped with timestep too small, at a different clock edge or comparator decision each time and at nodes that did not move (the clock buffer, VBP, VREF). A deck of the comparator core, bias cell, clock buffer and latch alone failed the same way within two clock cycles, and the offset bench lost most of its mismatch samples to it. The failures stopped when the comparator's hv devices (fourteen trim switches, the clocked supply switch and the four reset devices) were made lv. Tightening the current and charge tolerances to 1 fA and 0.01 fC also stopped them, but made the adc bench three times slower, and it did not finish within 45 minutes. The comparator core now has no hv device. The adc and offset benches still stop in some runs, now at the sampling switch's local drive or the bias cell (ss_cold), both of which keep hv devices, so the cause is not fully removed. Its trim switches are lv at l = 1u (0.15u by 2u for the three smallest legs), which leaks about 5% of a leg into the other side at ff and 70 C. The adc bench keeps the analog time-step control that xspice devices would otherwise tighten (xtrtol).

## Trim search leaves residuals above the limit

The first offset bench gave residuals up to 12.4 mV against the 1.9 mV limit, and at a fixed trim code its decisions were not monotonic in the input. The cause was the latch regeneration below: with the default step of about 1 us the latch never regenerated near balance, so the NOR latch kept its last state. The offset bench now runs each comparison as a short transient from the reset state with a 50 ns step, and reads only settled latch outputs. With five mismatch samples at tt the residuals are 0.03 to 0.53 mV (signoff sim of the offset bench, tt, five samples, schematic).

## Noise window measure read the clock kick

After the comparator core lost its hv devices, the noise bench printed 567 mV at tt from a negative integration window. It timed P from 20% to 60% of its final level on the first crossings, and the clock edge now kicks P past 60% before it settles and integrates. The bench now times the last crossings, and voids the run when the capacitance it finds on P is below its own 24 fF integration capacitor. At tt it still finds 1.6 fF (the held core has no input gain at its operating point), so that run is void and the row stays pending.

## Hold nodes drifted through a conversion

At ff_hot the lv input pair's gates leaked 1.5 pA (inversion, |vgs| = 0.4 V) to 3.7 pA (reset, source and drain at VSS) for each 2 um by 0.5 um device, by the kit's gate-current model. On the 86 fF hold nodes that is about 2 mV a cycle, and the amount depended on where each MSB trial had put X. The input pair is now sg13_hv_pmos, whose thick oxide has no gate current in the model. Its n-well is tied to the tail to hold |vgs| near 0.48 V at ss and 0 C.

With the thick pair in place, X and XR still fell together by about 85 mV/ms at tt once the tail was reset to VSS. That was the simulator's gmin (1e-12 S) across the pair's gate, not a device: setting gmin to 1e-15 S in the sign-off options took the drift to 0.04 mV over a whole conversion. Every configuration now uses gmin = 1e-15.

The hold bench covers both (hold_drift row, at most 1 mV). It gives 0.04, 0.06 and 0.01 mV at tt, ss_cold and ff_hot (signoff sim of the hold bench, schematic, after the tail change below).

## Trim legs decided before the input pair turned on

The tail was first reset to VSS with P and Q, so that no history could survive on it. The tail current then took about 7 us to lift TAIL and the pair's n-well, while the trim legs, clocked from the same edge, charged P and Q at once. At the reset code the comparator read OUTP for inputs of +40, 0 and -40 mV, and the whole-ADC run at tt read 255 for four of its five inputs. The tail current source is now on in reset as well. Its current flows through the pair into the reset devices, so TAIL rests at its operating level, the pair conducts from the clock edge together with the legs, and TAIL carries no state from the last decision. This costs the tail current (about 7 nA at tt) in reset.

## Latch regeneration

A StrongARM latch simulated with steps far longer than its regeneration time constant never regenerates, because gear damps the growing mode. With a 1 us step OUTP and OUTN sat together at 0.21 V through the whole evaluation for inputs within 1 mV of balance, and every decision came from history. Every bench that reads a decision now limits the step (offset and memory 50 ns, adc 100 ns) and counts reads taken while a latch output is more than 10% from its rail. Halving the step moved no threshold by more than the following (signoff sim of each bench, nominal samples, schematic):

| Bench and step | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset, 50 ns against 25 ns, threshold before trim | 0.000 mV | 0.031 mV | 0.000 mV |
| offset, 50 ns against 25 ns, residual threshold | 0.000 mV | 0.020 mV | 0.000 mV |
| offset, 100 ns against 50 ns, residual at 0.0625 mV resolution | 0 | 0 | 0 |
| memory, 50 ns against 25 ns, threshold | under 0.014 mV | under 0.014 mV | under 0.014 mV |
| offset circuit, extracted core with the restore devices at 4u and trtol=1, 50 ns against 25 ns, threshold at the reset code by 11 bisections to 39 uV | not run | 0.000 mV | 0.000 mV |
| offset bench, extracted core with the restore devices at 8u and trtol=1, 50 ns against 25 ns, residual at 0.0625 mV resolution (signoff sim, no mismatch) | 0 | not run | not run |
| memory bench, same design, 50 ns against 25 ns, threshold (signoff sim, no mismatch) | under 0.016 mV | not run | not run |

The whole-ADC run at tt gave the same five codes (12, 68, 127, 186 and 242) with 100 ns and with 50 ns steps, and took 1278 s and 1855 s of CPU. That halving was made with the schematic core and has not been repeated with the extracted core and the restore devices.

One offset probe at ff_hot with a 25 ns step (code 0111111, quarter leg on, input near 0.3 mV) stops with timestep too small every time that it runs, 4.7 us after CK rises, while OUTP climbs slowly through the threshold of the latch's input inverter. It passes with trap, with a 12.5 ns or 50 ns step, and without the decision latch. No stop was seen in about 600 comparisons at 50 ns. A transient that stops early is counted as an unsettled read, so such a stop fails its run.

## Comparator memory from the SR latch

With the NOR2 latch on OUTP and OUTN, eight comparisons 0.25 to 0.5 mV beyond the threshold alternated between OUTN and OUTP, because each NOR gate loaded its input by the state that the latch held. OUTP and OUTN now each drive one kit inverter, whose outputs set a NAND2 latch. The memory bench reads ten comparisons 0.25 mV beyond the threshold on each side, with X and XR resampled before each, and finds no disagreement at any corner. A copy of the bench with the NOR latch restored finds four at tt.

## Operating point with the booster floating

With SAMPLE high at the operating point, the booster's pump and boosted gate float. At ss_cold gmin and source stepping failed, ngspice fell back to a transient operating point, and VCM sat at 0.354 V instead of 0.5 V. The offset and memory benches now solve their operating point with the switches open, with X and XR held at VREF/2 and CMP at 0 by .ic, and then track from a rising edge of SAMPLE.

## Offset runs that still stop

Before the drawn core went into the whole converter, 2 of the 90 offset runs stopped with timestep too small as the latch resolved near balance (ss_cold sample 8 and ff_hot sample 22), and a 10 fA current tolerance had stopped a third. With the drawn core, the restore devices and trtol=1, 4 of the 90 runs stop at node vref instead (CI run of cb10989: tt sample 4 and ss_cold samples 17, 21 and 27), each in a comparison near balance where the restore edge meets the core's own regeneration (restore edge, below). The cause is not mended, and the offset and offset_reads rows stay on the pending list.

A third attempt put a Schmitt trigger in place of each kit inverter of the decision latch (outer devices 0.15u and 0.3u by 8u, feedback pair 0.15u by 8u, high threshold 0.67 V and low threshold 0.41 V at tt in a ramp bench), so that the restore device and the NAND latch would see a sharp edge one after the other instead of regenerating together mid-rail. The stopped comparison of tt sample 4 (input +4 mV from balance, reset code) then finished, and so did all 4 runs at tt and all 30 runs at ss_cold (signoff sim of the offset bench, extracted core). But the memory bench at tt stopped in the same way at 1.109 ms, 15.5 us after CK rose, and at ss_cold the winning output reached the higher trigger threshold so late that two samples read 1 and 11 comparisons unsettled (sample 10: 11 of 23). The trigger was taken out again. In the stopped comparison the node named, vref, sat at 0.9999994 V and moved by under a nanovolt a step up to the stop, as did VCM and the hv divider between them. ngspice reports the first node that fails its convergence test in node order, and vref is the first node that no ideal source fixes, so the name does not point at the cause. The same stop at the same time point came with 10, 20, 50 and 100 Newton iterations a step (itl4). Small changes anywhere (the output saved, the stop time written as 28u instead of its computed value, the 200 Ohm VREF resistance, gmin, trtol, trap, no restore devices) each let the comparison finish, because each changes the time points. The stops therefore sit where two regenerative loops resolve together mid-rail. Three recorded attempts (restore length, trtol, trigger) have not removed them.

The same runs showed what the plain inverter costs on VDDD. In the stopped comparison with the input moved to -4 mV (tt sample 4, reset code), the kit inverter drew 1 to 13 uA for about 3 us while OUTP climbed towards its threshold, and 98 uA at the snap, so VDDD gave 22.6 pC after CK rose in that one comparison, against 4.7 pC with the trigger (same bench, both including the two kit buffers of the bench's SAMPLE and CK lines). The analog power row counts VDDA and VREF only, so this current is outside it.

## Decision outputs short of the rail with the drawn core

With the extracted comparator core in the offset bench, 25 to 27 of the 28 reads of every run were unsettled. The decision was taken in time (OUTN fell to VSS 11 us after CK at tt), but the winning output rose only as fast as its integration node, because the latch's pmos sources are P and Q. The trim legs charge P and Q at a few nA through about 140 fF of drawn wiring, so OUTP stood at 0.99 V of 1.2 V when it was read 25 us after CK. The decision latch now has a weak pmos from VDDA to each output, gated by that output's own inverter, which lifts the output to VDDA once it has crossed the inverter's threshold. Both are off through reset and until the decision, so OUTP and OUTN keep equal loads.

## Restore edge integrated wrongly with long steps

With the restore devices at 0.15u by 2u and the default trtol, one comparison at ff_hot, 10 mV from balance at the reset code, read OUTP with 50 ns steps and OUTN with 10 ns steps. OUTN had already won and stood at 0.62 V when its restore device turned on. The fast restore edge was taken in a few 50 ns steps, and the extracted coupling from P to Q carried Q past OUTN in the integration, which turned the other latch pmos on. At 0.15u by 8u the same case failed, at 4u it passed, and with trtol=1 every length read OUTN with 50 ns steps at about 20% more steps. With 4u and trtol=1, one offset run in 23 (ss_cold, sample 9) then stopped with timestep too small in the last comparison of its residual bisection, near balance, where the restore edge meets the core's own regeneration. The same run finished with 8u (residual 0.22 mV), and with 4u at the default trtol. The restore devices are 0.15u by 8u and both configurations run with trtol=1.

## Clocked leg supply kicked the integration nodes

With the extracted core the threshold moved 3.7 mV (tt) and 4.4 mV (ff_hot) from trim code 64 to code 63, where the schematic moves 1.05 mV, while the steps between lower codes stayed near 0.8 to 1.0 mV. The residual after calibration was then up to half of that large step, 1.84 mV at tt and 2.16 mV at ff_hot without mismatch. The drawn source net of trim leg 6 couples 16 fF into its own integration node (8 fF for leg 5), and the clocked supply swung that net from VSS to VDDA at every clock edge, so the leg that conducted kicked its node by about 19 fC at the start of each evaluation. The leg switches now take their source straight from VDDA, unclocked like the tail, and the legs' current flows into the reset devices in reset. The step from code 64 to 63 is then 0.75 mV at ff_hot and -0.1 mV at tt (an overlap, not a gap), and the residuals without mismatch are 0.34, 0.34 and 0.03 mV at tt, ss_cold and ff_hot (signoff sim of the offset bench, extracted core). The legs' current in reset costs about as much as the tail's.

## Trim search wrong at fast devices with slow passives

At the crossing of ff, 1.32 V and 70 C with wcs passives (make crossings, no mismatch), the trim search ends on code 72 with 3.78 mV left, from an offset of -0.5 mV before trim, so at least one trim decision went the wrong way. At the main corners the same circuit ends on code 64 with at most 0.41 mV left. The cause is not found. A likely one is the leakage of the off trim switches, which is largest at ff and 70 C, against leg currents that the slower bias resistance lowers, but no run has shown it. The case is not mended and is listed with the crossings on the pending list.

A closer look at that crossing (the offset bench's deck of that run, comparisons printed one by one) shows which decision went wrong and why it looked right to the search. Trim code 64 puts the threshold between 0 and +1 mV, and code 72 with the quarter leg off between 0 and +0.125 mV, so eight codes move it by only about 0.45 mV there, against about 6 mV at the main corners. The trial of bit 3 therefore read the threshold still above zero and kept the bit. Turning the quarter leg on at code 72 then moved the threshold to -3.84 mV, about thirty times the 0.1 mV that a quarter leg should give. In the operating point of reset the quarter leg carries 115 pA on its own side and its off switch leaks 15 pA, as designed, so the large shift arises in the evaluation, not in the leg currents of reset. Why the binary legs lose their weight at this crossing while the quarter leg gains it is not found.

## Crowbar current of the decision latch on VDDD

The adc bench now also averages the current from VDDD over the same four conversion periods as the analog power. In the CI run of commit dda736f it gave 234 nW at tt, 20.7 nW at ss_cold and 1.20 uW at ff_hot, against analog power of 75.9, 21.2 and 1280 nW. VDDD feeds the kit buffers of the control lines, the bench's clock buffer and the decision latch. The spread between corners points at the latch: each winning output climbs through its kit inverter's threshold at the rate of its integration node, a few us a decision, and the inverter conducts from VDDD to VSS all that time (22.6 pC in one offset-bench comparison at tt, Offset runs that still stop). The specification's power row counts VDDA and VREF only, so the row is met, but a user who budgets the whole converter's supply would count this current. The Schmitt trigger tried against the offset stops cut the charge of that comparison to 4.7 pC, and was taken out again because its high threshold left two ss_cold samples unsettled. Not mended; a current-starved trigger with a lower high threshold is the next step.

## Soak conversions before the stack settled

`make soak` (five samples at ss_cold, ten conversions back to back) read 61 in place of 63 or 64 for the first conversion, 1 mV above tap 4, in samples 3 and 5: errors of 2.13 and 2.16 LSB against a limit of 1.5 LSB. The input of that case follows tap 4, and it shows tap 4 at 0.2309 V at that moment (4.9 ms), 19 mV below where it settled by the seventh conversion; in the other three samples it was within 1 mV from the first conversion, and their worst error is 0.94 LSB. Every run's operating point came from ngspice's transient fallback after gmin and source stepping failed, so the stack starts the transient far from its settled taps, and the bench releases RST_N 0.1 ms in, where the datasheet's limits of use ask for the stack's wait first. The adc bench of CI starts the same way (signoff notes its transient fallback) and met its rows, but its margin to this effect has not been measured. An operating point alone of sample 3's deck, with VIN held at 0.49 V or 0.05 V by a plain source, fails the same way and leaves the taps at 0.415, 0.426 and 0.472 V for taps 4, 8 and 12; the same deck with the kit's corner models in place of their mismatch versions converges by gmin stepping with the taps at 0.2500, 0.5000 and 0.7500 V, as does the adc bench's deck at ss_cold. Nodesets on the fifteen taps at k/16 of VREF, and gmin at 1e-12, did not make the mismatch deck converge; which node stops it is not found. Not mended: the soak bench should wait for the stack before releasing RST_N, and the whole-ADC operating point should converge without the fallback.

## Strobed latch too slow on weak inputs

The first strobed latch, with 0.3u inputs and a 0.6u tail, took 20 ns at ss_cold to settle from core outputs only half the supply apart (12 ns to CMP), longer than any practical clock delay. Inputs of 1u and a tail of 2u cut it to 4.1 ns, and each core output still sees only about 1 fF of gate.

## Clock delay too short, then too costly

One sg13g2_dlygate4sd3_1 gave 0.53 ns from CLK to CLKD at ss_cold, less than the 0.74 ns that the latch took to set CMP from the real core there. Twenty gates gave 9.2 ns, but their 160 devices doubled the device count of the offset bench and made each offset run about four times slower (7.5 min against 96 to 134 s). The delay is now twelve gates (5.6 ns at ss_cold, 3.5 ns at ff_hot), and the comparator benches, which have no controller, give CLKD as an edge 3.5 ns after CLK, the delay's shortest, in place of simulating the gates.

## Timestep too small at the strobe edge

With the 10 fA current tolerance that the offset and memory benches had kept for the old latch, 2 of 6 comparisons at ss_cold stopped a few ns into the CLK edge while the CLK buffer switched. Slowing the edge from 10 ns to 100 ns did not help, and the default 1 pA tolerance let every comparison finish, so the comparator benches no longer tighten it. Halving the step (100 ns against 50 ns in the offset bench) moved neither the offset before trim nor the residual at tt and ss_cold.

## Whole-ADC operating point floated

d_cosim's outputs stand at 0 in the operating point, and the controller's reset state arrives only from the first time step, so the operating point saw the hold switches open and every plate switch off. X, XR, the plates and the buses were left to leakage, and with mismatch (soak at ss_cold, samples 3 and 5) gmin and source stepping failed and the transient fallback left taps 4, 8 and 12 far from their levels. The first time step then moved the floating plates to VSS with X open, kicking X to -0.47 V, and closing the switches pulled VCM down 63 mV. X and XR are now held at VREF/2 and the plates at VSS by .ic, the levels that reset gives them, and the buses get a nodeset. Every corner and sample tried then converged by gmin stepping, with the taps within 0.4 mV of their levels.

## Sampling edge pulled the plates through the source

The NMOS gate of the sampling switch falls from its boosted level in about a nanosecond, and its charge drove X down about 60 mV while the plates hung on VIN through 100 kOhm with only about 20 fF there. The plates and VIN followed and then recovered after X was isolated, lifting X against XR by 1.6 mV at tt and 2.3 mV at ff_hot, so every code read low by up to 1.8 LSB at ff_hot. A 4 pF cap_cmim reservoir on the sub-DAC's VIN, with the input switches of units 8 and 4 widened four and two times, brings the difference between a conversion and a calibration sampling under 0.25 mV at tt, ff_hot and ff_hot_wcs. A slower booster edge alone made it worse (3 mV at a 13 ns edge). At ss_cold the first conversion sampling after a calibration still reads 0.59 mV with either source, which builds up over 4 us as X and XR sink unequally; its cause is not found.

## Offset reads on the strobed latch

In the CI run of commit 3776d14 the offset rows missed at ss_cold. With mismatch, six of the 30 samples left 4.03 to 6.91 mV after calibration, and five of them read every one of their 22 comparisons unsettled, so the search ran on decisions that the bench does not trust. 12 of the 30 ss_cold runs and one at ff_hot_wcs had a comparison stop with timestep too small about 30 ns into the strobe edge (near 28.03 us), at the CLK buffer's inner node, VREF or X, the failure that the strobed latch first met with the 10 fA current tolerance and that disappeared with the default one in the runs without mismatch. At ff_hot_wcs seven samples read 1 to 20 comparisons unsettled with residuals under 0.6 mV. tt and ff_hot were clean. An unsettled read here means either that OUTP and OUTN stood less than half the supply apart at the strobe, 25 us after CK, or that DP, DN and CMP were off their rails at the read, and the bench does not yet say which, so the cause is not found. This is the first attempt at the offset rows with this circuit.

A scratch run after that CI run printed every comparison of ss_cold samples 1 to 4. The core's outputs stood 0.83 to 1.0 V apart at every strobe, so the core decides in time. In sample 4, though, every read found DP and DN both near 1.09 V, not yet resolved, 3.5 ns after CLK. That is the fixed edge at which the comparator benches read, while the analog top's own delay gives 11.9 ns at ss_cold. A second scratch run read the offset bench at the analog top's own delay (xdelay in place of the fixed edge, signoff sim with 30 samples at each corner, run in this session and not committed). At ss_cold it left only sample 13 over the limit (2.84 mV), and every one of its 15 unsettled reads came from the 11 runs with a stopped comparison. At tt, though, sample 12 then ended on trim code 47 with the residual at the 8 mV edge of its window, with no unsettled read, where the CI run had found code 61 and 0.16 mV. That is not understood, so the benches still read at 3.5 ns.

The causes were found since, in the bench: the stops came from its clock buffer on a 100 ns ramp, and the unsettled reads from the fixed read edge and the 25 us strobe, in place of the controller's timing (The offset bench's own clock buffer stopped its runs; Comparator benches judged reads that the controller never makes).

## Whole-ADC reads at ff_hot

In the same CI run, 30 of the 109 reads of the whole-ADC run at ff_hot found DP and DN both still precharged when CLKD rose, 4.0 ns after CLK, and CMP still held the previous decision. The core's outputs stood fully apart (1.29 V against 0 V) at the strobe. The ten codes were still correct (worst error 0.62 LSB), and ff_hot_wcs, with the same devices and a 9.3 ns delay from its slow passives, read none unsettled, as did tt and ss_cold. The strobed latch resolves such inputs in about 0.3 ns at ff_hot in a bench of its own, so either the rc delay with fast passives is too short for the strobe gate and latch in place, or the steps across the strobe edge are too long for the latch to regenerate in them. The cause was not found then; it was found since: the bench's reads at times that `$&` rounded (Reads at times that `$&` rounded).

## Reads at times that `$&` rounded

The adc, soak and misuse benches took each value at an event by passing the event's time through `$&` into `meas ... at=`, and `$&` prints six significant digits. Below 10 ms a read moved by up to 5 ns and above it by up to 50 ns. In the CI run of commit 3776d14 the adc bench at ff_hot counted 30 of 109 reads unsettled, and a review run of the same deck found none at the exact crossings: DP fell within 0.3 ns of CLK and stayed low through CLKD, 4.9 ns after it, while the rounded time of read 7 fell before the strobe. Above 10 ms the same rounding put every read 28 to 44 ns late, where a latch far too slow for the delay would still pass. Every value at an event is now taken with `meas ... when`, with `trig` and `targ` from the strobe, or at a vector index, and the noise bench keeps its trip time as a vector and reads its later runs there by interpolation (0.5175947 against 0.5175946 mV at tt, scratch runs of the two versions of the bench). The unit case tests/cases/decision_reads.sp has DP settle 2 ns after CLKD at 12 ms and counts that read unsettled.

## The offset bench's own clock buffer stopped its runs

12 of the 30 offset runs at ss_cold in the CI run of commit 3776d14 stopped with timestep too small at the strobe edge. A review run found the cause in the bench: its CLK buffer, a kit cell, was driven by a 100 ns ramp. With that buffer left in place on a node of its own and CLK driven from a 10 ns ramp, the same draw ran with no stop. Every edge into a kit cell of the decision path in a bench is now a few ns: CLK and CK come from 2 ns ramps through kit buffers, and the adc bench's bridge for CK has 5 ns edges. The clock delay's own buffers see the edge of their rc stage, the edge of the one-stage delay.

## Comparator benches judged reads that the controller never makes

The offset, memory, offset drift and calibration noise benches read the strobed latch on a fixed edge 3.5 ns after CLK and strobed 25 us after CK. The analog top reads at its clock delay, 11.9 ns after CLK at ss_cold with the one-stage delay, and the controller strobes about 31.2 us after CK, so those benches counted reads unsettled that the product never takes: at ss_cold a latch not yet resolved after 3.5 ns, and at ff_hot_wcs core outputs not yet half the supply apart after 25 us. The benches now fire CK 31.2 us before the strobe and read at CLKD of a clock_delay instance behind a kit buffer, both after the blocks under test so that the blocks keep their mismatch draws, and they count the core (outputs half the supply apart at the strobe) and the latch (at its rails at the read) apart. In scratch runs of these benches on the 12 fF core, 12 samples at ss_cold and 17 at ff_hot_wcs, every run finished and no read was unsettled, with residuals of 0.03 to 0.47 mV.

Because mismatch draws follow the instance order, the earlier scratch run that read the offset bench at the analog top's delay had other draws than CI under the same sample numbers. Its tt sample 12 (trim code 47, residual at the 8 mV edge) is a circuit that the present benches no longer draw, and it was not reproduced.

## Clock delay too short with fast passives

The one-stage rc delay gave 6.5 ns at slow devices, 1.08 V and 0 C with bcs passives, against the strobed latch's 4.1 ns from core outputs only half the supply apart: a read margin of 1.6, because the rc shortens with the passives while the latch does not. It also sat inside the analog top's file, and the strobe gate and the delay took CLK without a buffer, so a slow product clock could cross their thresholds at different times. clock_delay is now a leaf cell of two rhigh and cap_cmim stages, each into a kit buffer: 13.2 ns at that crossing, 23.9 ns at ss_cold, 16.0 ns at tt, 9.9 ns at ff_hot and 18.7 ns at ff_hot_wcs (the delay alone behind a kit buffer, no mismatch, scratch runs). One kit buffer at the analog top's CLK input feeds the strobe gate and the delay. With the real core the latch resolves in a fraction of a nanosecond, because the core's outputs stand at the rails at the strobe, so the read margin that the offset bench prints is far above 2 (58 or more in the scratch runs above).

## Winning output short of half the supply at ff_hot_wcs

With the controller's timing the offset bench still read 6 comparisons of two ff_hot_wcs samples unsettled (review run of the CI decks of commit 5638a5f). The strobed latch and CMP were right, but the core's winning output stood at 0.636 to 0.648 V at the strobe, under half of 1.32 V. It follows its integration node, and at fast devices, 70 C and slow passives the bias is least and the leakage most, so the node climbed only to about half the supply in the half cycle. The drawn legs add about 70 fF of wiring to each integration node, and the 24 fF capacitors on top of that made the node slow. The first fix was 12 fF capacitors and a 6 nA bias in place of 5 nA: in scratch runs the winner stood at least 0.83 V over nine draws. The offset bench's new decision time then showed the core still too slow there: at 1 mV of overdrive after trim it took 10.9 to 15.7 us over 17 samples at ff_hot_wcs (scratch run stopped for the next change), more than half of the 31.2 us from CK to the strobe in sample 6. The capacitors are now about 2 fF, the kit's smallest practical cap_cmim; the same deck of sample 6, with only the capacitors' size changed, took 13.98 us (14.68 us with 6 fF). More bias would have cost power, which the 6 nA already brings closer to the 100 nW limit at tt. The core's noise estimate rose from 0.66 mV at ss_cold with 24 fF (CI run of commit 3776d14) to at most 0.73 mV with 2 fF (core_noise of the comparator_core configuration, scratch run of the present layout).

## Hold bench stopped where the plates moved as CK fell

After the 2 fF integration capacitors, the hold bench at tt stopped with timestep too small at 375.25 us, at the node that drives the sampling switch, where the plates leave VIN for B on 100 ns ramps into kit buffers and CK falls 250 ns later (signoff sim of the hold bench at tt, this session). Its plate and sample drives were the last kit buffers in a bench still on 100 ns ramps. With 5 ns edges the same run finished with 0.147 mV of drift, and ss_cold, ff_hot and ff_hot_wcs gave 0.167, 0.664 and 0.085 mV (scratch runs of the hold bench, no mismatch). The drift at ff_hot is larger than the 0.429 mV of the old core with slow edges, and stays under the 1 mV limit.

## CI past its time with the controller's timing

With the controller's timing and the extracted core, one comparison of the offset bench takes about 11 s of CPU (about 830 time points on some 300 devices, 248 of them the core's extracted transistors, each unit of a trim leg its own device), so an offset run of 21 comparisons took 229 to 248 s in a CI run of this session, stopped after 17 minutes. With the whole-ADC runs, the model bench's block and whole-ADC runs and a memory run of 12.7 minutes a corner, the runs came to about 810 CPU-minutes, over 100 minutes on 8 cores against the 90-minute limit. The step could not be doubled: at 200 ns the offset bench read one comparison of ff_hot sample 2 unsettled with a read margin of 0.08, and residuals moved by 62.5 uV (scratch runs at four corners against the same samples at 100 ns), so 100 ns stays. The hold bench's drift also moves with its step (0.664 mV at ff_hot with 50 ns, 1.084 mV with 100 ns, scratch runs), so it keeps 50 ns. The cuts instead: the offset bench no longer bisects the offset before trim (six comparisons a run; the model bench's threshold runs of the same circuit and draws give it), bisects the residual to 125 uV in place of 62.5 uV, and the memory bench repeats six decisions a side in place of ten and runs at 100 ns. An offset run is now 14 comparisons and a memory run about 5.5 minutes. The CI run of commit c192a33 that followed showed the whole-ADC runs as the larger part: they took about 8 CPU-minutes a simulated millisecond, twice the 3.2 to 3.5 minutes of the CI run of commit 3776d14, so each ten-conversion run (14.2 ms) took 124 to 132 minutes and CI 136 minutes (the last quarter of it on a machine shared with other runs). A profile of 0.4 ms at tt put about 250 time points in the 30 ns after each clock edge, against about 290 for the rest of a half cycle at the 100 ns step limit; a 2 ns CLK edge in place of 20 ns changed neither count, so the points come from the circuit's own events at each edge (the strobe, the two rc stages of clock_delay into their kit buffers, the controller's bridges and the switches), not from the bench's edge. CI's adc bench now converts the five inputs rising only (9.2 ms), the run that the model bench already made at tt; the falling five are left out of CI. In the CI run of commit c192a33 each falling code equalled its rising twin but for 0.50 V at ss_cold, which read 128 rising and 127 falling, both within 0.5 LSB of the ideal 128.0. The model bench now takes its transistor codes at tt from the adc bench's run in place of its own copy of it. That leaves CI at about 100 minutes by the CPU times of that run, still over its 90: the clock edges' cost in the whole-ADC runs is the next thing to cut.
