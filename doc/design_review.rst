Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by hand
calculation from the kit's model cards and stack operating points. A second reading of the
plan added three cases (R1 to R3). Each finding is listed with its failing case, the fix now
in the design, and the test or run that covers it. Where that test does not exist yet, the
row says so and the item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - fatal
     - ss_cold, every input step. An hv NMOS with 0.58 V of drive passes 0.5 V only through
       tens of pA, so X is sampled 10 to 100 mV away from VCM.
     - The NMOS gate of both sampling switches is lifted to about twice VDDA in track by a
       cap_cmim booster and held at VSS in hold.
     - adc bench at ss_cold, inputs in rising order with 0.22 V steps, the first conversion
       after each step judged (adc row).
   * - DR2
     - serious
     - ss_cold, inputs near T4 and T12. Using T8 as VCM, comparator reference and first MSB
       tap let the X reset and MSB tests move the reference by 1 to 2 mV.
     - X is compared with a replica XR sampled on the same edge through an identical switch.
       VCM has its own divider, so no tap is a reference. Calibration runs with the plates
       on VSS.
     - adc bench at ss_cold; make soak (ten conversions across 0.49 V and 1 mV beside T4 and
       T12, five samples), whose results the README records.
   * - DR3
     - serious
     - ss_cold, charge left on the ladder. At L = 0.13 um the slowest ladder mode is 2.2 ms
       and leftover charge costs up to 0.7 LSB.
     - Stack at L = 0.5 um, 210 fingers, 3 pF of decoupling on every tap, buses and Cp
       under 10 fF.
     - adc bench at ss_cold; make soak.
   * - DR4
     - fatal
     - Every comparison. A PMOS-input StrongARM rests with both outputs low, which sets both
       inputs of a NAND2 latch.
     - SR latch of kit cells that holds while both outputs rest low: first two NOR2 cells,
       then a kit inverter on each output setting a NAND2 latch (L2), now a strobed latch
       whose outputs rest high in reset setting a NAND2 latch (L8).
     - adc bench: calibration and conversion both read the latch.
   * - DR5
     - serious
     - ff_hot, samples near a trim threshold. Centring with a half leg leaves 1.43 mV of the
       1.9 mV limit at 70 C.
     - The half leg is searched as a seventh bit and a quarter leg centres the result.
     - offset row, 30 samples at every corner; make calibration-noise.
   * - DR6
     - serious
     - ff_hot, VIN = 0.95 V. The stack draws over 1 uA, so a 1 kOhm reference source costs
       0.44 LSB.
     - The datasheet limits the VREF source to 200 Ohm, and every bench feeds VREF through
       200 Ohm.
     - adc bench at ff_hot.
   * - DR7
     - serious
     - ss_cold power-up with RST_N released soon after VREF, so a trim is found against a
       moving tap.
     - Calibration no longer uses the stack. The datasheet states the wait from VREF to
       RST_N release.
     - stack_powerup bench at every corner, held to the stated wait by the stack_wait row.
   * - DR8
     - minor
     - Every conversion. The last MSB decision came too late to set up bus B before the
       first LSB plate move.
     - Superseded by R2. A bus setup cycle of its own comes after the last MSB decision.
     - Controller testbench in Icarus; adc bench.
   * - DR9
     - minor
     - 15 taps of 1.5 pF need more MIM area than an L = 0.13 um stack covers.
     - At L = 0.5 um the stack covers about 40,000 um2, under which 3 pF a tap fits.
     - None in CI, because area is not a row.
   * - DR10
     - minor
     - CI time. The adc bench simulates about 230 cycles of the whole converter.
     - Corners run side by side, and the adc bench converts the five inputs rising and then
       falling (L11). The README records each bench's CPU time.
     - CI's own run time.
   * - R1
     - serious
     - Calibrated at 0 C, then warmed to 70 C without a reset. The trim scales with absolute
       temperature and the input-pair mismatch does not, so a 15 mV trim grows by 3.8 mV.
     - The controller recalibrates in place of every 1024th conversion (about once a second
       at 1 kS/s), far faster than the die temperature can move 10 C.
     - Controller testbench and the bench around the model (recalibration in place of every
       1024th conversion); make offset-drift, which keeps a 0 C trim at 70 C and then
       recalibrates.
   * - R2
     - serious
     - Every conversion. With one cycle for each MSB, each decision is read after bus A has
       already been precharged for the next bit.
     - Each MSB takes two cycles (precharge, then select and fire), bus setup takes cycle 11
       and each LSB takes one cycle, firing on its falling edge.
     - Controller testbench in Icarus; adc bench.
   * - R3
     - serious
     - Calibration. One sample of X and XR serves all comparisons, so its kT/C noise is frozen
       and trimmed in as offset.
     - X and XR are sampled again before every comparison, and the last two trim bits take
       seven votes. The 29 comparisons of two cycles end at cycle 61.
     - Controller testbench; cal_cycles row; make calibration-noise (seeded comparator and
       kT/C noise, 30 seeds at tt).

Review of the first landing
---------------------------

The first landing was reviewed against its own runs. Each case was re-run in the project
before it was fixed, and each is now covered by a row of the project's configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - fatal
     - Every bench that reads a decision. With a 1 us step and gear, OUTP and OUTN sat at
       0.21 V and under 1 mV apart through the whole evaluation at inputs within 1 mV of
       balance, so the NOR latch kept its last state and decisions came from history.
     - Every bench that reads a decision limits the step through the evaluation to a value
       that halving shows to move the decision threshold by under 0.1 mV, and counts every
       read taken while a latch output is more than 10% from its rail. With the drawn core,
       a restore pmos in the decision latch lifted the winning output to VDDA; the strobed
       latch of L8 replaced it, and trtol=1 stays in every configuration.
     - Rows adc_reads, offset_reads and memory_reads, each at most 0. The halving runs are
       recorded in Design failures, latch regeneration.
   * - L2
     - serious
     - Comparisons 0.25 to 0.5 mV beyond the threshold alternated between OUTN and OUTP,
       because the NOR latch loaded OUTP and OUTN by the state that it held.
     - OUTP and OUTN each drive one gate of the strobed latch, which is precharged in every
       reset, so both see the same load whatever CMP holds (L8).
     - Row comparator_memory at every corner (memory bench, ten comparisons 0.25 mV beyond
       the threshold on each side).
   * - L3
     - serious
     - CPU time. The landed adc bench spent 124 s of CPU per simulated ms, and a 50 ns step
       throughout made it 190 s per ms, about 44 minutes a corner for ten conversions.
     - The adc bench converts the five inputs once each (9.2 ms in all), and the offset
       bench runs each comparison as a short transient from the reset state, one comparison
       a trim bit because the run is noiseless.
     - CI's wall time and each bench's CPU time in the README.
   * - L4
     - serious
     - 28 of 90 offset runs and the adc runs at tt and ss_cold stopped with timestep too small.
     - The stops came with the lv pair, the clocked tail and long steps through the latch.
       After those repairs one offset sample at tt still stopped as the latch resolved near
       balance, so the offset and memory benches set the current tolerance to 10 fA. A
       transient that stops early counts as an unsettled read. With the drawn core and the
       decision latch's restore devices, 4 of the 90 offset runs stop again near balance
       (CI run of dda736f: tt sample 4, ss_cold samples 17, 21 and 27), where the restore
       device and the NAND latch regenerate together mid-rail. Three recorded attempts
       (restore length, trtol, a Schmitt trigger in place of the inverters) did not remove
       them. The strobed latch of L8 removed the restore loop, but 12 ss_cold runs and one
       at ff_hot_wcs now stop at the strobe edge instead (CI run of 3776d14), so the offset
       rows are on the pending list again.
     - Every bench of CI, at every corner; rows offset_reads and memory_reads.
   * - L5
     - serious
     - The noise row at tt was void, because the held operating point had no input gain.
     - The estimate is taken in the integration phase at every corner with one window
       measure.
     - Rows noise and core_noise at every corner.
   * - L6
     - minor
     - cal_cycles and power were printed only when all ten conversions finished.
     - The adc figures are printed as soon as what they need has been simulated, and the
       power states the conversions that it averages.
     - Unit tests of the adc figures; rows cal_cycles and power.
   * - L7
     - fatal
     - ff_hot, a conversion of 0.05 V. X and XR drifted by up to 20 mV against each other
       through a conversion, and each firing lifted XR by about 10 mV, so the T1 trial was
       read the wrong way.
     - The input pair is thick oxide, because the lv pair's gates leaked 1.5 to 3.7 pA at
       ff and 70 C. The comparator's tail and trim legs are not clocked, so no common node
       of the pair is reset under it. The sign-off options set gmin to 1e-15 S, because the
       default put about 7 pA of false leakage on the hold nodes.
     - Row hold_drift at every corner (hold bench, at most 1 mV).

Review of the decision-path change
----------------------------------

The landing of the whole design was reviewed from its netlists, benches, pending list and
failure notes and from runs of copies of it (L8 to L14). The plan's answer to them, the
strobed decision path, the fourth corner, the ten-conversion adc bench and the CI budget,
was then read again against the specification (DP1 to DP5).

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L8
     - serious
     - Every comparison. The kit inverters on OUTP and OUTN conducted rail to rail while the
       winning output climbed at nA (22.6 pC in one comparison, VDDD 234 nW at tt), and the
       restore devices closed a second loop through them, where 4 of 90 offset runs and 9 of
       90 model-linearity samples stopped with timestep too small.
     - The inverters and restore devices are gone. A strobed regenerative latch of lv devices
       on VDDA (decision_latch) takes OUTP and OUTN on its input gates only, is strobed by
       CLK gated with CK, and sets a NAND2 latch for CMP.
     - Rows offset and offset_reads at four corners, 30 samples (missed at ss_cold and, for
       reads, ff_hot_wcs, pending); decision_charge; total_power.
   * - L9
     - serious
     - The configurations of the runs outside CI lacked trtol=1, and the crossing miss at ff,
       1.32 V, 70 C with slow passives came from them.
     - One [spice] options string in every configuration. That crossing is now the locked
       corner ff_hot_wcs.
     - Every row at ff_hot_wcs; make crossings.
   * - L10
     - serious
     - The whole-ADC benches reached their operating point through the transient fallback,
       which left the stack unsettled, and RST_N rose 0.1 ms in (make soak, 2.13 and 2.16 LSB).
     - X, XR and the bottom plates are held at their reset levels by .ic and the buses get a
       nodeset, so the operating point converges by gmin stepping with and without mismatch.
       The bench refuses its record after a fallback.
     - Row tap_settled at every corner (worst tap at RST_N release, at most 0.1 LSB); make soak.
   * - L11
     - minor
     - The adc bench converted each input once, rising only.
     - It converts 0.05, 0.27, 0.50, 0.73 and 0.95 V and then the same five falling, and
       judges all ten.
     - Rows adc_typ and adc at every corner.
   * - L12
     - serious
     - CI took 81 minutes on 8 cores and 124 minutes beside other work, because the model
       bench's whole-ADC run started only after the offset searches.
     - The model rows come first, so the five whole-ADC runs start together. The analog top
       lost its 67 control buffers, whose lines each block already buffers locally, and the
       comparator benches model the controller's clock edge instead of simulating the delay.
     - CI's wall time, and the CPU time of each bench in the README.
   * - L13
     - serious
     - Every conversion. The opening sampling switch pulled X down by about 60 mV, the plates
       and VIN followed through the 100 kOhm source, and their recovery after X was isolated
       lifted X against XR by 1.6 mV at tt and 2.3 mV at ff_hot, so codes read low.
     - A 4 pF cap_cmim reservoir on the sub-DAC's VIN, and input switches of units 8 and 4
       widened to 0.6u and 0.3u, hold the plates while the switch opens.
     - Rows adc and model_agreement; the datasheet states the cause.
   * - L14
     - minor
     - The README did not say why the bias resistor is rhigh, and used "drawn" for schematics.
     - Both are mended.
     - None.
   * - DP1
     - serious
     - A current-starved trigger swings its own output at nA and moves the crowbar into the
       next gate, 20 to 40 nW.
     - No unstarved gate sees a slow node. The strobed latch's own clocked current makes a
       nanosecond edge.
     - Row decision_charge at tt (memory bench, at most 0.1 pC a decision); row total_power.
   * - DP2
     - serious
     - Without restore devices the winning output reaches about 0.99 V of 1.2 V, so a read
       checked on OUTP and OUTN at 10% of the rails fails.
     - A read is settled when DP and DN are complementary within 10% of their rails at the
       controller's edge and CMP agrees. The benches also require OUTP and OUTN to stand half
       the supply apart at the strobe, so a late first-stage decision cannot pass.
     - Rows adc_reads, offset_reads and memory_reads.
   * - DP3
     - serious
     - ss_cold. A strobe on the edge that resets the core races the reset, and a late decision
       read from a latch that is never cleared returns the previous bit.
     - The controller takes CLK through an rhigh and cap_cmim delay into one kit buffer (11.9 ns
       at ss_cold against the latch's 4.1 ns worst resolution, 4.8 ns at ff_hot), so the core
       resets and the controller reads after the strobe. Twelve kit delay gates did the same
       but tripled the whole converter's CPU time. The strobed latch resets whenever CLK or CK
       is low.
     - Offset row at ss_cold, 30 samples (missed, pending); memory bench; halving of the step;
       adc_reads, which misses at ff_hot (pending).
   * - DP4
     - serious
     - ff, 1.32 V, 70 C, wcs passives, an input near a code edge.
     - ff_hot_wcs is a full corner for every row but the tap row.
     - Rows adc, cal_cycles, offset and tap_settled at ff_hot_wcs.
   * - DP5
     - serious
     - ss_cold, whole-ADC benches. At time zero every bridge output is 0, so X, XR, the plates
       and the buses float and the operating point falls back.
     - As L10, and the bench fails rather than waits when a tap is off by more than 0.1 LSB.
     - Row tap_settled; no transient-fallback note at any corner.

Review of the strobed decision path's reads
-------------------------------------------

The landing of the strobed decision path was reviewed from a clean-clone CI run of it and
from runs of copies of its decks (L15 to L21). The plan's decision path was then read again,
with the controller's own timing, against the specification (RP1 to RP5).

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L15
     - serious
     - Whole-ADC run at ff_hot. The bench passed each read's time through ``$&``, which keeps
       six significant digits, so reads landed up to 5 ns off below 10 ms and up to 50 ns off
       above it: 17 of 38 reads counted unsettled that were settled at the exact crossings,
       and above 10 ms every read came 28 to 44 ns late, where a slow latch would pass.
     - Every value at an event is taken with ``meas ... when``, ``trig`` and ``targ``, or a
       vector index (adc, soak, misuse, noise and the offset family of benches).
     - Row adc_reads at four corners; unit case tests/cases/decision_reads.sp, in which DP
       settles 2 ns after CLKD at 12 ms and counts as unsettled.
   * - L16
     - serious
     - Offset bench at ss_cold with mismatch: 12 of 30 runs stopped with timestep too small
       at the strobe, in the bench's own CLK buffer on a 100 ns ramp. With that buffer left in
       place on a node of its own and CLK from a 10 ns ramp the same draw ran clean.
     - Every edge into a kit cell of the decision path in a bench is a few ns: CLK and CK
       from 2 ns ramps through kit buffers, and the adc bench's CK bridge at 5 ns.
     - Rows offset and offset_reads at ss_cold, 30 samples, every run finished.
   * - L17
     - minor
     - Any bench with mismatch. Draws follow the instance order, so a cell added before the
       blocks under test gives them new draws, and a sample number names a different circuit.
     - Cells that a bench adds for timing (the clock buffer and clock_delay) come after the
       blocks under test. Two variants of a bench are compared only with the same instances
       in the same order.
     - Comparator benches' instance order; Design failures, mismatch draws.
   * - L18
     - serious
     - Comparator benches. They read 3.5 ns after CLK, before the strobed latch resolved in
       some ss_cold draws, and strobed 25 us after CK, where the controller strobes about
       31.2 us after it, so they judged reads that the controller never makes.
     - The benches fire CK 31.2 us before the strobe and read at CLKD of a clock_delay
       instance driven from the same buffered CLK as the strobed latch. Each read is counted
       twice: the core's outputs half the supply apart at the strobe, and the strobed latch
       at its rails at the read.
     - Rows offset_reads, read_margin and decision_time at four corners, 30 samples;
       memory_reads.
   * - L19
     - serious
     - Slow devices, 1.08 V, 0 C with bcs passives. clock_delay sat inside the analog top's
       file, gave 6.5 ns there against the latch's 4.1 ns (a margin of 1.6), and no bench
       printed it. The strobe gate and the delay took CLK unbuffered.
     - clock_delay is a leaf cell of two rhigh and cap_cmim stages (13.2 ns there, 23.9 ns at
       ss_cold), behind one kit buffer that also feeds the strobe gate.
     - Row read_margin; make crossings prints the read margin at each crossing.
   * - L20
     - minor
     - The project's own goal of equal model and transistor codes at 0.73 V, which lies
       0.47 mV below the transition to 187, within the comparator's noise and the model's
       stated error.
     - The goal is withdrawn; model_agreement (at most 1 LSB) stands.
     - Row model_agreement.
   * - L21
     - serious
     - ff_hot_wcs, least bias, most capacitance and leakage. The core's winning output
       follows its integration node and stood at 0.636 to 0.648 V at the strobe against half
       the supply, 0.66 V, in 6 reads of two samples, while the strobed latch decided right.
     - Integration capacitors of about 2 fF in place of 24 fF (the drawn legs add about 70 fF
       a node) and a 6 nA bias in place of 5 nA; the read check is unchanged. The layout is
       redrawn, checked and extracted in the comparator_core configuration.
     - Rows offset_reads and decision_time at ff_hot_wcs; comparator_core configuration
       (DRC, LVS, extraction, core_noise).
   * - RP1
     - serious
     - Every corner, the adc, soak and misuse benches after 10 ms: reads 28 to 44 ns after
       CLKD (L15).
     - As L15.
     - Row adc_reads at four corners; the unit case of L15.
   * - RP2
     - serious
     - ss_cold with mismatch: the decision path's kit gates on slow edges, CK's 100 ns bridge
       edge into the strobe gate and the delay's buffer on its own rc edge.
     - Edges of a few ns into every kit cell of the decision path (L16). The delay's two
       stages each keep the edge of the one-stage delay.
     - Rows offset and offset_reads at ss_cold, 30 samples, every run finished.
   * - RP3
     - serious
     - ff_hot_wcs: the benches judged a 25 us evaluation where the product has 31.2 us (L18).
     - As L18; the offset bench prints the core's decision time at 1 mV of overdrive after
       trim.
     - Rows offset_reads and decision_time (at most half the time from CK to the strobe).
   * - RP4
     - serious
     - The rc delay shortens with fast passives while the latch does not (L19).
     - Two rc stages; the read margin, the delay over the strobed latch's resolution, both
       from the buffered CLK, is a figure of the offset and adc benches.
     - Row read_margin at four corners, 30 samples (at least 2); make crossings.
   * - RP5
     - minor
     - A product clock edge of 100 ns or more, which the strobe gate and the delay's buffer
       would see at thresholds a few percent of the supply apart.
     - One kit buffer at the analog top's CLK input feeds both.
     - A scratch run of the adc bench at ff_hot with a 100 ns CLK edge straight on the
       analog top's CLK pin (Design failures, clock delay).
