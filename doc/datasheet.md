# Jurel-Gauge datasheet

Jurel-Gauge is an 8-bit, 1 kS/s successive-approximation ADC for always-on supervision in
power-management chips on IHP SG13G2. It converts scaled rail and battery voltages from 0 to
VREF (1.0 V) for brown-out and wake decisions, calibrates its comparator offset after every
reset, and draws 84.6 nW at tt from its analog supply and reference together, and
92.8 nW with its logic supply VDDD counted as well (area and power).

## Design

The reference DAC is a stack of 16 diode-connected sg13_lv_pmos devices (210 fingers of
10 um at L = 0.5 um each) across VREF, each in its own n-well tied to its source, with 3 pF of
cap_cmim on every tap. Equal current forces equal drops, so the 17 taps T0 (VSS) to T16
(VREF) divide VREF into 16 segments of 16 LSB. Two 16-to-1 multiplexers put the two ends of a
segment on buses A and B. A capacitive sub-DAC of 16 unit cap_cmim capacitors (5.15 fF,
binary groups of 8, 4, 2 and 1 with one terminating unit) holds the sampled input on its top
plate X and interpolates the four LSBs by moving bottom plates between the buses. A 4 pF
cap_cmim reservoir on the sub-DAC's input holds the bottom plates at VIN while the sampling
switches open.

X is compared against a replica hold node XR, sampled from the same VCM divider on the same
edge through an identical bootstrapped switch, so the switch's charge injection and droop
appear on both inputs. The comparator is a StrongARM latch with a thick-oxide pmos input pair
and an unclocked tail, whose integration nodes are trimmed by seven binary current legs
(32 to 0.5 units, each with a mirror on both sides) and a quarter leg. Its outputs OUTP and
OUTN drive only the input gates of a strobed regenerative latch of lv devices on VDDA
(decision_latch). That latch evaluates while CLK and the comparator clock CK are both high,
which is from the rising edge of CLK that ends an evaluation until the controller resets the
core. It resolves within a few nanoseconds from the separated core outputs, is precharged
again every cycle, and sets a NAND2 latch that holds the decision (CMP) until the next one.
One kit buffer takes CLK at the analog top's input and feeds both the strobe gate and the
clock delay (clock_delay), two stages of rhigh and cap_cmim each into a kit buffer. The
controller runs on the delayed clock CLKD, so it reads CMP and ends the evaluation only after
the strobe (Decision timing).

The SAR controller (rtl/sar_controller.sv) is synthesizable SystemVerilog on the logic supply
VDDD. It runs the offset search after reset, then converts once every 16 clock cycles, and
repeats the calibration in place of every 1024th conversion.

| Block | Cell | Contents |
|---|---|---|
| Reference stack | tap_stack | 16 diode pmos, 15 tap capacitors of 3 pF |
| Tap multiplexer | tap_mux | two 16:1 switch banks, bus precharge from VIN |
| Sub-DAC | sub_dac | 16 unit cap_cmim, bottom-plate switches to VIN, A, B and VSS |
| Sampling switch | sample_switch | bootstrapped switches for X and XR, VCM divider, replica of X |
| Comparator | comparator_core | StrongARM, seven-bit and quarter trim; drawn and extracted |
| Bias | bias_cell | 6 nA branch current through 12 MOhm of rhigh |
| Decision latch | decision_latch | strobed lv latch, and2 strobe gate, NAND2 latch |
| Clock delay | clock_delay | two stages of rhigh and cap_cmim into an sg13g2_buf_1, from the buffered CLK to the controller's clock |
| Controller | sar_controller | calibration, SAR search, recalibration |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | analog supply, 1.08 to 1.32 V |
| VDDD | supply | logic supply, 1.08 to 1.32 V, at or above VDDA |
| VSS | supply | ground |
| VREF | input | 1.0 V reference, from at most 200 Ohm |
| VIN | input | 0 to VREF, from a source impedance of at most 100 kOhm |
| CLK | input | 16 kHz, 50% duty |
| RST_N | input | low resets the controller, high starts the calibration |
| DOUT[7:0] | output | code of the last conversion |
| DONE | output | high for one cycle with each new DOUT |
| CAL_DONE | output | high once the trim is set, low through every calibration |

VDDA and VDDD are taken equal in every run. The strobe gate and the NAND2 latch sit on VDDD
and drive the strobed latch on VDDA, so VDDD must not be below VDDA.

## Operation

### Calibration

When RST_N rises, every sub-DAC plate is placed on VSS, so the comparator sees only its own
offset, and X and XR are sampled from VCM before each comparison. The seven trim bits are
searched from the MSB down, each set to 1 and kept when the comparator reads OUTN, with a
majority of three votes for bits 6 to 2 and of seven for bits 1 and 0 (29 comparisons). The
quarter leg is then switched on, which centres the residual between two trim codes. CAL_DONE
rises 61 cycles after the release of RST_N.

The controller repeats the calibration in place of every 1024th conversion (64 ms at 1 kS/s),
so a trim found at one temperature follows the die as it warms or cools. CAL_DONE is low and
no DONE is given while it runs.

### Conversion

A conversion takes 16 cycles of CLK. The comparator fires while CLK is low, the strobed latch
decides on the next rising edge of CLK, and the controller reads CMP on the same edge of its
delayed clock.

| Cycle | Action |
|---|---|
| 15 | DOUT and DONE of the previous conversion, plates to VIN, switches closed (track) |
| 1 | -6.5 | switches open, VIN held on X, plates still on VIN | -5.5 |
| 2 | 0.5 | plates to bus A, bus A precharged to VIN | 0.5 |
| 3 to 10 | four MSBs, two cycles each: the trial tap on bus A and the comparator fired, then the decision and a new precharge |
| 11 | the segment's lower end on bus A and upper end on bus B, the first LSB fired |
| 12 to 14 | three LSBs, one cycle each |

When the sampling switches open, their gate charge pulls X down by about 60 mV for a few
nanoseconds. Without the input reservoir the bottom plates, which still hang on VIN through
the source, followed that pull and settled back only after the sample was taken, so X rose by
1.6 mV at tt and 2.3 mV at ff_hot against XR and every conversion read up to 1.8 LSB low with
a 100 kOhm source. The 4 pF reservoir on the sub-DAC's input, with wider input switches on
units 8 and 4, holds the plates through that edge. A scratch deck of the analog top with the
controls stepped as the controller steps them (extracted core, no mismatch) then gave a
difference of -0.03 to +0.25 mV between a conversion and a calibration sampling at tt, ff_hot
and ff_hot_wcs, the same within 0.02 mV with a 1 Ohm and a 100 kOhm source. At ss_cold the
first conversion sampling after a calibration still reads 0.59 mV with either source, a
difference that builds up over 4 us as X and XR sink unequally and whose cause is not found.

The code is the number of LSBs below VIN, so the ideal transition from code k-1 to k lies at
k x VREF/256, and the ideal code of VIN is the integer part of 256 x VIN/VREF.

### Timing

| Parameter | Value |
|---|---|
| Clock | 16 kHz, 50% duty, 62.5 us period |
| Conversion | 16 cycles, 1 ms |
| Sampling instant | falling edge of the internal SAMPLE, one cycle after DONE |
| DOUT valid | from the rising edge that raises DONE, for 16 cycles |
| Calibration | 61 cycles from the release of RST_N to CAL_DONE |
| Recalibration | in place of every 1024th conversion, 61 cycles |
| Wait after VREF before RST_N release | 20 ms (stack settling at every corner, stack_wait row) |

### Decision timing

The controller raises CK, which fires the comparator core, on a falling edge of CLKD, and the
strobed latch decides on the next rising edge of CLK, half a cycle later less the clock delay:
the core integrates for about 31.2 us. One kit buffer takes CLK at the analog top's input and
drives both the latch's strobe gate and clock_delay, so a slow product clock cannot cross the
two thresholds at different times. The controller reads CMP on the rising edge of CLKD and
drops CK only after it, so the core is never reset before the latch has decided.

clock_delay is two stages, each 200 squares of rhigh (about 270 kOhm at tt) into a 24 fF
cap_cmim and a kit buffer. An rc stands in place of a chain of kit delay gates because twelve
such gates, each with a sub-ns edge, tripled the CPU time of the whole-converter runs. One
stage was too short: its rc shrinks with bcs passives while the latch does not, and at slow
devices, 1.08 V and 0 C with bcs passives it gave 6.5 ns against the latch's 4.1 ns from core
outputs only half the supply apart. Two stages give 13.2 ns there, 23.9 ns at ss_cold,
16.0 ns at tt, 9.9 ns at ff_hot and 18.7 ns at ff_hot_wcs (the delay alone behind a kit
buffer, no mismatch, scratch runs).

The delay and the read margin at each corner, from the CI run of commit c192a33 (the table is
the output of doc/offset_tables.py on that run's folder). The read margin is the clock delay
over the strobed latch's resolution, both from the buffered CLK at half the supply: to CLKD at
half the supply, and to DP or DN at 10% of the supply. The core's decision time runs from CK
at half the supply to OUTP and OUTN half the supply apart, 1 mV beyond the trimmed threshold;
it must stay within half of the 31.2 us from CK to the strobe (15.6 us).

| Corner | Clock delay, whole-ADC run | Latch resolution at that read | Least read margin, whole-ADC run | Least read margin, offset search, 30 samples | Slowest core decision at 1 mV after trim, 30 samples |
|---|---|---|---|---|---|
| tt | 15.9 ns | 0.24 ns | 67.1 | 63.5 (sample 5) | 7.85 us (sample 10) |
| ss_cold | 23.8 ns | 0.38 ns | 62.0 | 58.4 (sample 9) | 10.98 us (sample 10) |
| ff_hot | 9.9 ns | 0.18 ns | 55.5 | 54.2 (sample 12) | 6.49 us (sample 10) |
| ff_hot_wcs | 18.6 ns | 0.19 ns | 97.9 | 91.7 (sample 12) | 15.09 us (sample 10) |

The margin is large everywhere because the core's outputs stand at the rails at the strobe, so
the strobed latch resolves in a fraction of a nanosecond. The core's decision time is the
tighter figure: 15.09 us at ff_hot_wcs against 15.6 us, where the bias is least and the
leakage most.

## Characteristics

Every figure below names the run that made it and whether it comes from the schematic, the
extracted core or the model. Unless stated, transistor figures are from the whole circuit
with the comparator core extracted from its layout (capacitance only), every other block as a
schematic with estimated wire loads, and the controller's RTL in Icarus through d_cosim.
Corners are tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_hot (ff,
1.32 V, 70 C, bcs passives), all with VREF = 1.0 V.

All figures in this section come from the CI run of commit c192a33 (`bash .ci/run` on a clean
clone), unless a row names another run. "Extracted" means the whole circuit with the comparator
core extracted from its layout; "schematic" means blocks that hold no drawn cell; "model" means
the real-number model with its parameters from that run's block simulations. ff_hot_wcs is ff,
1.32 V and 70 C with wcs passives. That run's adc bench made ten conversions, the five inputs
rising and then falling; CI now makes the five rising only (README, Results).

| Characteristic | Limit | tt | ss_cold | ff_hot | ff_hot_wcs | From |
|---|---|---|---|---|---|---|
| Worst conversion error of 0.05, 0.27, 0.50, 0.73 and 0.95 V, rising and falling, after calibration | at most 1.5 LSB | 0.62 LSB | 0.50 LSB | 0.62 LSB | 0.70 LSB | extracted |
| Codes of those five inputs rising (ideal 12.8, 69.1, 128.0, 186.9, 243.2) | | 12, 69, 128, 187, 243 | 12, 69, 128, 186, 243 | 12, 68, 128, 186, 243 | 12, 68, 128, 186, 242 | extracted |
| The same falling | | the same | 127 for 0.50 V, the rest the same | the same | the same | extracted |
| Calibration, reset release to CAL_DONE | at most 64 cycles | 60.9 | 60.9 | 60.9 | 60.9 | extracted |
| Analog power with the reference current at 1 kS/s, nine conversion periods | at most 100 nW at tt | 84.6 nW | 24.3 nW | 1313 nW | 1288 nW | extracted |
| The same with VDDD | at most 100 nW at tt | 92.8 nW | 26.9 nW | 1369 nW | 1354 nW | extracted |
| Decision path's charge a decision from VDDA, CMP loaded by a kit gate | at most 0.1 pC at tt | 0.0195 pC | | | | extracted |
| Worst tap at RST_N release against its operating point | at most 0.1 LSB | 0.0004 LSB | 0.0004 LSB | 0.00002 LSB | 0.00002 LSB | extracted |
| Residual offset after calibration, 30 samples | at most 1.9 mV | 0.0625 to 0.4375 mV | 0.0625 to 0.4375 mV | 0.0625 to 0.4375 mV | 0.0625 to 0.4375 mV | extracted |
| Trim code found, same samples (reset code 64) | | 53 to 77 | 52 to 77 | 56 to 72 | 53 to 74 | extracted |
| Offset before trim, same draws | | -9.5 to 6.5 mV, sd 3.1 mV | -8.5 to 6.5 mV, sd 2.8 mV | not run | not run | extracted, make offset-before |
| Read margin, least over the offset search, 30 samples | at least 2 | 63.5 | 58.4 | 54.2 | 91.7 | extracted |
| Core's decision time at 1 mV after trim, slowest of 30 samples | at most 15.6 us | 7.85 us | 10.98 us | 6.49 us | 15.09 us | extracted |
| Comparator input-referred noise, an estimate from .noise | at most 1.0 mV | 0.545 mV | 0.733 mV | 0.480 mV | 0.512 mV | extracted |
| Latch trip after the clock edge, inputs balanced (noise bench) | | 5.07 us | 9.77 us | 2.28 us | 3.74 us | extracted |
| Tap DNL, 30 samples | at most 0.9 LSB | | | worst 0.085 LSB over tt, ss_cold and ff_hot | | schematic |
| Stack settling from VREF to 0.1 LSB | at most 20 ms | 0.42 ms | 10.4 ms | 0.013 ms | 0.017 ms | schematic |
| Bias start-up, supply at 90% to current within 10% | at most 100 us | 44.0 us | 58.5 us | 25.9 us | 39.9 us | schematic |
| Drift of X - XR through a conversion, plates 0.4 V each way, comparator firing | at most 1 mV | 0.147 mV | 0.167 mV | 0.664 mV | 0.085 mV | extracted |
| Comparisons 0.25 mV beyond the threshold that read the other side (six each side) | 0 | 0 of 12 | 0 of 12 | 0 of 12 | 0 of 12 | extracted |
| Unsettled reads, whole-ADC run (ten conversions) | 0 | 0 | 0 | 0 | 0 | extracted |
| Unsettled reads, offset search (30 samples) | 0 | 0 | 0 | 0 | 0 | extracted |
| Model against transistors, worst code difference on the five inputs | at most 1 LSB | 1 LSB (12, 69, 127, 186, 243 against 12, 69, 128, 187, 243) | | | | model and extracted |
| ENOB near Nyquist, 2048 conversions of a 499.5 Hz sine with noise | at least 7.3 bit (stretch) | 7.68 bit | 7.61 bit | 7.69 bit | 7.70 bit | model |
| Controller bench around the model, failures | 0 | 0 | | | | model |
| Controller reset test, unknown outputs | 0 | 0 | | | | RTL |
| Setup slack, routed controller, slow and fast corners, 5% derate | at least 0 | 8.01 ns | | | | flow |
| Hold slack, same | at least 0 | 0.127 ns | | | | flow |
| Routing violations | 0 | 0 | | | | flow |

Every row is met at every corner that it names.

## Offset of every sample

The trim code that the calibration found and the residual after calibration (mV, the centre
of the residual bisection's last 0.125 mV step) of every mismatch sample, from the offset bench
in the CI run of commit c192a33 (extracted core), and at tt and ss_cold the offset before trim
of the same draws (below). The trim and residual columns are the output of doc/offset_tables.py
on that run's folder; the two columns before trim are typed in from the logs of make
offset-before. A star would mark a run with an unsettled read; there is none.

| Sample | tt before | tt trim | tt after | ss_cold before | ss_cold trim | ss_cold after | ff_hot trim | ff_hot after | ff_hot_wcs trim | ff_hot_wcs after |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -6.5 | 73 | 0.1875 | -5.5 | 73 | 0.0625 | 71 | 0.1875 | 73 | 0.1875 |
| 2 | 0.5 | 61 | 0.3125 | 0.5 | 61 | 0.3125 | 69 | 0.1875 | 69 | 0.1875 |
| 3 | -9.5 | 77 | 0.1875 | -8.5 | 77 | 0.3125 | 72 | 0.3125 | 72 | 0.1875 |
| 4 | -5.5 | 71 | 0.0625 | -4.5 | 72 | 0.1875 | 68 | 0.4375 | 70 | 0.1875 |
| 5 | -1.5 | 66 | 0.1875 | -0.5 | 65 | 0.0625 | 59 | 0.3125 | 58 | 0.0625 |
| 6 | 0.5 | 61 | 0.3125 | 0.5 | 60 | 0.4375 | 61 | 0.0625 | 60 | 0.4375 |
| 7 | -2.5 | 66 | 0.3125 | -2.5 | 67 | 0.0625 | 61 | 0.4375 | 60 | 0.1875 |
| 8 | -2.5 | 66 | 0.4375 | -2.5 | 67 | 0.4375 | 57 | 0.1875 | 53 | 0.0625 |
| 9 | 1.5 | 61 | 0.1875 | 0.5 | 62 | 0.3125 | 60 | 0.3125 | 60 | 0.4375 |
| 10 | -1.5 | 65 | 0.4375 | -0.5 | 64 | 0.3125 | 62 | 0.0625 | 61 | 0.3125 |
| 11 | -0.5 | 65 | 0.0625 | -1.5 | 66 | 0.0625 | 70 | 0.0625 | 72 | 0.3125 |
| 12 | 1.5 | 60 | 0.3125 | 1.5 | 60 | 0.3125 | 70 | 0.3125 | 74 | 0.1875 |
| 13 | -0.5 | 64 | 0.1875 | 0.5 | 63 | 0.0625 | 60 | 0.1875 | 60 | 0.0625 |
| 14 | -2.5 | 66 | 0.3125 | -1.5 | 66 | 0.1875 | 69 | 0.3125 | 74 | 0.1875 |
| 15 | -0.5 | 64 | 0.0625 | -0.5 | 64 | 0.1875 | 62 | 0.4375 | 63 | 0.0625 |
| 16 | -0.5 | 64 | 0.0625 | -0.5 | 65 | 0.0625 | 67 | 0.1875 | 68 | 0.4375 |
| 17 | -0.5 | 65 | 0.0625 | -0.5 | 64 | 0.0625 | 61 | 0.1875 | 60 | 0.0625 |
| 18 | 2.5 | 59 | 0.0625 | 2.5 | 58 | 0.1875 | 65 | 0.3125 | 67 | 0.1875 |
| 19 | 0.5 | 62 | 0.3125 | 0.5 | 62 | 0.0625 | 60 | 0.3125 | 59 | 0.0625 |
| 20 | -3.5 | 68 | 0.4375 | -2.5 | 68 | 0.0625 | 67 | 0.0625 | 66 | 0.0625 |
| 21 | 1.5 | 61 | 0.1875 | 0.5 | 61 | 0.1875 | 66 | 0.1875 | 67 | 0.1875 |
| 22 | 6.5 | 53 | 0.0625 | 6.5 | 52 | 0.0625 | 56 | 0.1875 | 56 | 0.0625 |
| 23 | -1.5 | 65 | 0.0625 | -1.5 | 66 | 0.1875 | 66 | 0.1875 | 66 | 0.0625 |
| 24 | -3.5 | 69 | 0.0625 | -3.5 | 68 | 0.4375 | 61 | 0.0625 | 59 | 0.1875 |
| 25 | 4.5 | 55 | 0.1875 | 4.5 | 54 | 0.3125 | 57 | 0.3125 | 54 | 0.4375 |
| 26 | 1.5 | 60 | 0.3125 | 1.5 | 59 | 0.3125 | 56 | 0.1875 | 55 | 0.0625 |
| 27 | 0.5 | 61 | 0.1875 | 1.5 | 60 | 0.1875 | 60 | 0.0625 | 59 | 0.0625 |
| 28 | 0.5 | 62 | 0.0625 | 0.5 | 62 | 0.0625 | 68 | 0.1875 | 70 | 0.3125 |
| 29 | -0.5 | 64 | 0.0625 | -0.5 | 65 | 0.1875 | 61 | 0.3125 | 59 | 0.0625 |
| 30 | 1.5 | 61 | 0.0625 | 2.5 | 59 | 0.1875 | 60 | 0.0625 | 59 | 0.3125 |

The offset before trim (mV, at the reset code with the quarter leg off, the centre of the last
1 mV step) comes from `make offset-before`, run in this session: the offset bench's circuit,
instances and seeds, bisected at the reset code, so its sample N is the CI offset bench's
sample N. CI's offset bench no longer bisects it, to keep CI within its time (Design failures,
CI past its time), and the configuration outside CI has only tt and ss_cold of the four
corners, so ff_hot and ff_hot_wcs have no figure before trim. Every one of those 60 runs
finished with no unsettled read.

![Trim codes and residual offsets](figures/offset_histogram.png)

Every plot in this datasheet is drawn by doc/figures.py (`make figures`): the trim codes and
residuals from the offset runs of the CI run of commit c192a33 at tt, ss_cold and ff_hot, the
model's plots from the 28 model linearity samples at tt named below (an earlier design), and
the layout from build/gds/comparator_core.gds of the present commit.

## Real-number model

model/jurel_gauge_model.sv is a real-number model of the analog top, driven by the controller
RTL unchanged. It takes every parameter from block runs that the model bench makes at the
same corner: the 17 tap voltages at the operating point with the multiplexer's leakage, each
unit capacitance of the sub-DAC, the capacitance of X and XR apart from the units, VCM, the
comparator's threshold at three trim codes (offset and trim step), the droop of X - XR with
the switches open, and the input-referred noise from the noise bench. kT/C noise is drawn on
X and XR at every sampling edge and comparator noise at every decision, both seeded.

The parameters that the model took at each corner, printed by the model bench of the CI run of
commit c192a33 (every one of them is also in the bench's model.params):

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| T4, T8, T12, T16 (V) | 0.25000, 0.50000, 0.74999, 0.99999 | 0.24999, 0.49999, 0.74999, 1.00000 | 0.24995, 0.49989, 0.74983, 0.99977 |
| Unit capacitance, each of 16 | 5.148 fF | 5.633 fF | 4.663 fF |
| X apart from the units (wire and comparator input) | 12.72 fF | 13.25 fF | 12.27 fF |
| XR, whole | 95.06 fF | 103.36 fF | 86.84 fF |
| VCM | 0.500 V | 0.500 V | 0.500 V |
| Threshold of X - XR at the reset code | 0.805 mV | 0.711 mV | 0.695 mV |
| Threshold shift for each unit leg moved to Q | 1.277 mV | 1.172 mV | 1.404 mV |
| Droop of X - XR, switches open, comparator idle | -0.346 V/s | -0.070 V/s | -0.077 V/s |
| Comparator noise, rms a decision | 0.545 mV | 0.733 mV | 0.480 mV |
| Temperature for kT/C | 300.15 K | 273.15 K | 343.15 K |

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Codes of the five inputs, noiseless | 12, 69, 127, 186, 243 | 12, 69, 127, 186, 243 | 12, 69, 128, 187, 243 |
| ENOB near Nyquist, with noise | 7.68 bit | 7.61 bit | 7.69 bit |

The model's linearity over mismatch (make model-linearity) has not run on the present design,
because its 90 block runs take about 14 CPU-hours on it; the figures below and the model's
plots come from its last run, made in an earlier session on an earlier comparator core and
decision path, and stand as records of that design. With the parameters of 28 of the 30 mismatch samples at tt, the model's DNL is at most 0.120 LSB (sample 18) and its
INL at most 0.146 LSB (sample 24) over all 256 codes, with no missing code, and its
calibration leaves 0.001 to 0.361 mV of offset from -12.05 to +10.01 mV before trim. Samples 17
and 29 gave no parameters: one of their threshold runs stopped with timestep too small, the
same stop as in the offset rows. At ss_cold 24 of 30 samples gave DNL at most 0.098 LSB, INL at most
0.128 LSB and residuals of at most 0.321 mV from -11.18 to +8.62 mV before trim; at ff_hot 29
of 30 gave DNL at most 0.182 LSB, INL at most 0.160 LSB and residuals of at most 0.371 mV from
-9.24 to +9.43 mV. Each of the 7 missing samples at those corners lost a threshold run to the
same stop. The DNL steps at the segment boundaries, largest at codes 64,
128 and 192, where the tap error of a segment meets the sub-DAC's interpolation. The plots
below are drawn from those 28 samples.

![Transfer function](figures/transfer.png)

![DNL and INL](figures/dnl_inl.png)

![Tap error over mismatch](figures/tap_mismatch.png)

## Limits of use

- VREF must come from at most 200 Ohm. The stack draws 39.7 nA at tt and 1.13 uA at ff_hot
  (taps bench), so 200 Ohm costs at most 0.23 mV (0.06 LSB) of full scale, and a larger source
  impedance scales every tap by the drop.
- VIN must come from at most 100 kOhm. The sampling switch and the sub-DAC settle through it
  in the track cycle.
- RST_N must stay low for 20 ms after VREF is applied, so the stack settles before the
  calibration, which otherwise trims against a stack still in motion.
- Inputs below 0 V read code 0 and inputs above VREF read 255, and the next conversion in
  range is correct (misuse bench at tt and ff_hot with -0.1 V and 1.1 V, run on the old
  decision latch and not repeated since; the controller's bench around the model with -0.2,
  -0.01, 1.01 and 1.3 V, in every CI run).
- RST_N low at any cycle resets the controller at once, clears CAL_DONE and restarts the
  calibration when it rises again. The conversion in progress is lost and gives no DONE. In the
  misuse bench (old decision latch) CAL_DONE rose 60.7 cycles after RST_N rose again and the next conversion was
  correct; the controller's bench around the model asserts RST_N early and late in every cycle
  of a conversion and of the calibration.
- A clock that stops leaves X and XR held and the controller where it was. With the clock held
  high for 2 ms from the first MSB trial, X - XR moved by -0.22 mV at tt and +0.04 mV at ff_hot
  and the code of 0.5 V was unchanged (misuse bench, old decision latch). The model's droop rates (up to 0.35 mV
  a millisecond at tt) bound the error of a longer stop at about 0.1 LSB a millisecond.

## Layout

The comparator core is drawn by layout/comparator_core.py, a klayout.db script that places
the kit's PCells and wires them (`make layout` writes build/gds/comparator_core.gds). The
block is 219.4 by 63.5 um (13,933 um2). The P-side trim legs and their switches are drawn once
and placed again mirrored for the Q side, with the 68-finger tail in the centre column. The
thick-oxide input pair is common-centroid in two rows with a dummy at each end, inside its own
n-well ring tied to TAIL. The integration capacitors and the latch halves are mirror images,
and the whole array sits inside a substrate ring. Every port is labelled on metal in the top
cell.

![Comparator core layout](figures/layout.png)

The extracted core puts about 113 to 123 fF on P, with its integration capacitors of about
2 fF, mostly wiring to the leg source nets, VBP and VDDA (noise bench, extracted core, CI run of
commit c192a33). With balanced inputs its latch trips 5.1 us after the clock edge at tt,
9.8 us at ss_cold, 2.3 us at ff_hot and 3.7 us at ff_hot_wcs (same run), inside the 31.2 us
from CK to the strobe.

The other blocks are not drawn. Their schematics carry estimated wire loads (6 fF on X and XR,
2 fF on each bus and on the booster node).

The bias cell sets 6 nA a branch across about 12 MOhm of rhigh (1360 Ohm per square) in
eight segments of 343 um. In rsil at 7 Ohm per square the same resistor would need about
1.7 million squares.

## Area and power

Analog power at 1 kS/s, from VDDA and VREF together and averaged over the nine conversion
periods between the first and the last result of the adc bench, is 84.6 nW at tt, 24.3 nW at
ss_cold, 1.31 uW at ff_hot and 1.29 uW at ff_hot_wcs (CI run of commit c192a33, extracted
core). The specification gives power at tt only. The stack takes about 40 nA from VREF at tt,
the bias cell 6 nA a branch, and the comparator's tail and trim legs flow all the time, in reset
as well. At ff_hot the stack alone draws 1.13 uA from VREF, because its subthreshold current
grows steeply with temperature. CI's adc bench now averages over the four periods of its five
conversions; the same run's first five conversions at tt, made by the model bench of that CI
run, gave 84.7 nW and 92.9 nW with VDDD.

VDDD adds 8.2 nW at tt, so the converter draws 92.8 nW from its three supplies together, and
56 to 65 nW more at ff_hot and ff_hot_wcs (same run). VDDD feeds the clock buffer, the clock
delay's two buffers, the strobe gate and NAND2 latch of the decision path and the CMP receiver.
The controller runs as logic in Icarus and its own current, with that of its output cells that
drive the control lines, is not simulated. The strobed latch itself draws 0.0195 pC a decision
from VDDA at tt (memory bench, same run), about 0.16 nW at 8 decisions a conversion.

| Block | Area | Source |
|---|---|---|
| Comparator core | 219.4 by 63.5 um, 13,933 um2 | drawn (layout/comparator_core.py) |
| Reference stack | about 40,000 um2 for 3,360 fingers of 10 um at L = 0.5 um, with its 15 tap capacitors of 2,000 um2 over it | estimate, not drawn |
| Bias resistor | about 4,000 um2 of rhigh | estimate, not drawn |

The sub-DAC with its 4 pF input reservoir (2,704 um2 of cap_cmim), the sampling switch, the
multiplexer and the decision latch are small against the stack and are not drawn.

## Verification

The sign-off command `signoff` runs every bench below at tt, ss_cold, ff_hot and ff_hot_wcs
(30 fixed-seed mismatch samples where a row asks for them) and holds each figure to its row.
Its last line is the verdict, and only SIGNOFF PASS is signed off.

| Bench | Circuit | Figures |
|---|---|---|
| adc | whole converter and controller, VREF through 200 Ohm, VIN through 100 kOhm, from a converged operating point; calibration, then 0.05, 0.27, 0.50, 0.73 and 0.95 V rising (the same five falling ran in the CI run of commit c192a33 and are left out of CI for its time) | worst error of the ten, calibration length, power, power with VDDD, worst tap at reset release, unsettled reads |
| offset | comparator core, bias cell, sampling switch and decision latch, plates on VSS, with the analog top's clock buffer and clock_delay; CK 31.2 us before the strobe, each decision read at CLKD; the offset bisected at the reset code, the controller's search with one comparison a bit, then a bisection of the residual and one comparison 1 mV to each side of it | offset before trim, trim code, residual, unsettled reads of the core and of the latch, read margin, the core's decision time |
| memory | as offset; six comparisons 0.25 mV beyond the threshold on each side, with a strobe in every sampling cycle | disagreements, unsettled reads, decision path's charge a decision from VDDA |
| hold | sampling switch, sub-DAC and comparator firing, plates stepped 0.4 V each way | drift of X - XR |
| noise | comparator core and bias cell in the integration phase, .noise | input-referred noise, an estimate |
| taps | stack with the idle multiplexer's leakage | tap DNL, INL, stack current |
| stack_powerup | stack from zero with VREF ramped | settling time of every tap to 0.1 LSB |
| startup | bias cell from zero with a supply ramp | settling time of the bias current |
| model | block runs of every cell and the model; at tt the transistor codes of the adc bench's run in the same signoff run, or a run of its own when there is none | code difference, ENOB |
| logic | controller reset test and the controller's bench around the model, in Icarus | unknown outputs, failures |
| flow | controller through OpenROAD-flow-scripts on ihp-sg13g2, timed at slow and fast corners with a 5% derate | setup and hold slack, routing violations |

Every bench that reads a comparator decision limits the time step to 100 ns through the
evaluation. A read is settled only when
OUTP and OUTN stand at least half the supply apart at the strobe, and DP and DN of the strobed
latch are complementary within 10% of their rails at the controller's clock edge with CMP
agreeing. The comparator benches have no controller, so they fire CK 31.2 us before the strobe
as the controller does, and take the strobe and the read from the analog top's own clock
buffer and clock_delay, placed after the blocks under test so that those keep their mismatch
draws. Every edge into a kit cell of the decision path is a few ns. Each value at an event is
taken with `meas ... when`, `trig` and `targ`, or a vector index, never at a time printed
through `$&`. Halving the step was checked on the present read path (scratch runs of
`signoff sim` in the session of this datasheet's CI run): the offset bench at 50 ns against
100 ns, samples 1 and 2 at tt and at ss_cold, gave the same offset before trim, trim code and
residual in all four, with read margins and decision times within 0.1%; the memory bench at
50 ns against 100 ns at tt gave the same threshold (0.516 mV), no disagreement either way, and
0.01977 pC a decision both times. The same check of the whole-ADC run has not been made on the
present design.

Longer runs are kept outside CI and recorded in the README with their runs: the crossings of
process, supply, temperature and passives, the offset before trim, the calibration with
seeded noise, the soak, offset drift, misuse and the model's linearity. The README says which
of them ran on the present design and which did not.

Four faults are planted in copies of the project, each a patch that the run applies and that
must make one row or check fail:

| Fault | Slip | Caught by |
|---|---|---|
| stack_nwell_to_vref | one stack device's n-well on VREF | tap_dnl |
| tap7_switch_always_on | the pmos of one bus A tap switch with its gate on VSS, which also moves the model's tap voltages | tap_dnl |
| leg5_row_on_leg6_switch | one row of trim leg 5 drawn on the leg 6 switch trunk in the layout script | LVS of the comparator core |
| lsb_plates_before_decision | the controller sets the LSB plates from the SAR register before the decision | logic_bench |
