# Jurel-Gauge datasheet

Jurel-Gauge is an 8-bit, 1 kS/s successive-approximation ADC for always-on supervision in
power-management chips on IHP SG13G2. It converts scaled rail and battery voltages from 0 to
VREF (1.0 V) for brown-out and wake decisions, calibrates its comparator offset after every
reset, and draws 76 nW at tt from its analog supply and reference together; VDDD, which
feeds its decision latch and control-line buffers, draws 234 nW more (area and power).

## Design

The reference DAC is a stack of 16 diode-connected sg13_lv_pmos devices (210 fingers of
10 um at L = 0.5 um each) across VREF, each in its own n-well tied to its source, with 3 pF of
cap_cmim on every tap. Equal current forces equal drops, so the 17 taps T0 (VSS) to T16
(VREF) divide VREF into 16 segments of 16 LSB. Two 16-to-1 multiplexers put the two ends of a
segment on buses A and B. A capacitive sub-DAC of 16 unit cap_cmim capacitors (5.15 fF,
binary groups of 8, 4, 2 and 1 with one terminating unit) holds the sampled input on its top
plate X and interpolates the four LSBs by moving bottom plates between the buses.

X is compared against a replica hold node XR, sampled from the same VCM divider on the same
edge through an identical bootstrapped switch, so the switch's charge injection and droop
appear on both inputs. The comparator is a StrongARM latch with a thick-oxide pmos input pair
and an unclocked tail, whose integration nodes are trimmed by seven binary current legs
(32 to 0.5 units, each with a mirror on both sides) and a quarter leg. Each latch output
drives a kit inverter, a weak pmos restores the winning output to VDDA once its inverter has
switched, and the two inverters set a NAND2 latch that holds the decision (CMP) until the next
one.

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
| Bias | bias_cell | 5 nA branch current through 14.5 MOhm of rhigh |
| Decision latch | decision_latch (in jurel_gauge) | kit inverters, restore pmos, NAND2 latch |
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

VDDD must not be below VDDA, because the restore pmos of the decision latch sits on VDDA and
its gate swings to VDDD.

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

A conversion takes 16 cycles of CLK. The comparator fires while CLK is low and its decision is
read on the next rising edge.

| Cycle | Action |
|---|---|
| 15 | DOUT and DONE of the previous conversion, plates to VIN, switches closed (track) |
| 1 | switches open, VIN held on X, plates still on VIN |
| 2 | plates to bus A, bus A precharged to VIN |
| 3 to 10 | four MSBs, two cycles each: the trial tap on bus A and the comparator fired, then the decision and a new precharge |
| 11 | the segment's lower end on bus A and upper end on bus B, the first LSB fired |
| 12 to 14 | three LSBs, one cycle each |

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

## Characteristics

Every figure below names the run that made it and whether it comes from the schematic, the
extracted core or the model. Unless stated, transistor figures are from the whole circuit
with the comparator core extracted from its layout (capacitance only), every other block as a
schematic with estimated wire loads, and the controller's RTL in Icarus through d_cosim.
Corners are tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_hot (ff,
1.32 V, 70 C, bcs passives), all with VREF = 1.0 V.

All figures in this section come from the CI run of commit dda736f (`bash .ci/run` on a clean clone), unless
a row names another run. Every figure of that run that the run of commit cb10989 also gave is
the same, to the last digit printed, offset run by offset run. "Extracted" means the whole circuit with the comparator core
extracted from its layout; "schematic" means blocks that hold no drawn cell; "model" means the
real-number model with its parameters from that run's block simulations.

| Characteristic | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| Worst conversion error of 0.05, 0.27, 0.50, 0.73 and 0.95 V after calibration | at most 1.5 LSB | 0.70 LSB | 0.70 LSB | 1.38 LSB | extracted |
| Codes of those five inputs (ideal 12.8, 69.1, 128.0, 186.9, 243.2) | | 12, 68, 127, 186, 242 | 12, 68, 127, 186, 242 | 11, 68, 127, 185, 242 | extracted |
| Calibration, reset release to CAL_DONE | at most 64 cycles | 60.9 | 60.9 | 60.9 | extracted |
| Analog power with the reference current at 1 kS/s, over four conversion periods | at most 100 nW at tt | 75.9 nW | 21.2 nW | 1280 nW | extracted |
| VDDD power at 1 kS/s, same periods: kit buffers and decision latch (no row) | | 234 nW | 20.7 nW | 1200 nW | extracted |
| Residual offset after calibration, 30 samples | at most 1.9 mV | 0.03 to 0.47 mV (29 runs) | 0.03 to 0.41 mV (27 runs) | 0.03 to 0.53 mV (30 runs) | extracted |
| Offset before trim, same samples | | -12.5 to 10.5 mV | -11.5 to 8.5 mV | -9.5 to 9.5 mV | extracted |
| Comparator input-referred noise, an estimate from .noise | at most 1.0 mV | 0.47 mV | 0.66 mV | 0.45 mV | extracted |
| Latch trip after the clock edge, inputs balanced (noise bench) | | 7.3 us | 14.7 us | 3.3 us | extracted |
| Tap DNL, 30 samples | at most 0.9 LSB | 0.035 to 0.078 LSB | 0.026 to 0.067 LSB | 0.033 to 0.085 LSB | schematic |
| Tap INL, 30 samples, worst | | 0.12 LSB | 0.11 LSB | 0.13 LSB | schematic |
| Stack current from VREF, 30 samples | | 39.7 to 39.8 nA | 1.64 to 1.65 nA | 1.128 to 1.132 uA | schematic |
| Stack settling from VREF to 0.1 LSB | at most 20 ms | 0.42 ms | 10.4 ms | 0.013 ms | schematic |
| Bias start-up, supply at 90% to current within 10% | at most 100 us | 52.3 us | 69.4 us | 30.2 us | schematic |
| Drift of X - XR through a conversion, plates 0.4 V each way, comparator firing | at most 1 mV | 0.077 mV | 0.071 mV | 0.163 mV | extracted |
| Comparisons 0.25 mV beyond the threshold read the other side (ten each side) | 0 | 0 | 0 | 0 | extracted |
| Decisions read more than 10% from a rail, whole-ADC run (69 reads) | 0 | 0 | 0 | 0 | extracted |
| Model against transistors, worst code difference on the five inputs | at most 1 LSB | 1 LSB (12, 69, 127, 186, 243 against 12, 68, 127, 186, 242) | | | model and extracted |
| ENOB near Nyquist, 2048 conversions of a 499.5 Hz sine with noise | at least 7.3 bit (stretch) | 7.72 bit | 7.59 bit | 7.77 bit | model |
| Controller bench around the model, failures | 0 | 0 | | | model |
| Controller reset test, unknown outputs | 0 | 0 | | | RTL |
| Setup slack, routed controller, slow and fast corners, 5% derate | at least 0 | 8.01 ns | | | flow |
| Hold slack, same | at least 0 | 0.127 ns | | | flow |
| Routing violations | 0 | 0 | | | flow |

The residual offset row is not met as a row, because some of its 90 runs stop with timestep too
small while the decision latch's restore edge meets the core's regeneration near balance (tt
sample 4 and ss_cold samples 17, 21 and 27). Every run that finished lies under 0.53 mV, and
the row stays on the pending list until no run stops. At ff_hot the inputs of 0.05 and 0.73 V
read one code below the schematic's, which puts the worst error at 1.38 LSB.

## Offset of every sample

The offset before trim (mV, at the reset code with the quarter leg off, to 1 mV), the trim code
that the calibration found, and the residual after calibration (mV, to 0.0625 mV) of every
mismatch sample, from the offset bench in the CI run of commit dda736f (extracted core). "stopped" marks a run
that ended with timestep too small.

| Sample | tt before | tt trim | tt after | ss_cold before | ss_cold trim | ss_cold after | ff_hot before | ff_hot trim | ff_hot after |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.5 | 62 | 0.03 | 0.5 | 63 | 0.03 | 1.5 | 62 | 0.28 |
| 2 | -6.5 | 73 | 0.03 | -6.5 | 73 | 0.09 | -9.5 | 76 | 0.22 |
| 3 | -2.5 | 67 | 0.09 | -1.5 | 66 | 0.03 | -5.5 | 70 | 0.16 |
| 4 | stopped |  |  | -1.5 | 66 | 0.34 | 0.5 | 62 | 0.22 |
| 5 | 2.5 | 59 | 0.47 | 1.5 | 60 | 0.34 | 0.5 | 62 | 0.41 |
| 6 | -0.5 | 64 | 0.09 | -0.5 | 64 | 0.09 | -0.5 | 64 | 0.16 |
| 7 | -12.5 | 81 | 0.09 | -11.5 | 81 | 0.03 | -4.5 | 69 | 0.09 |
| 8 | -1.5 | 65 | 0.03 | -0.5 | 65 | 0.22 | 2.5 | 60 | 0.09 |
| 9 | 2.5 | 59 | 0.03 | 3.5 | 58 | 0.22 | 6.5 | 56 | 0.09 |
| 10 | -0.5 | 64 | 0.03 | -0.5 | 64 | 0.28 | 1.5 | 61 | 0.53 |
| 11 | 0.5 | 63 | 0.03 | 1.5 | 61 | 0.22 | 4.5 | 59 | 0.16 |
| 12 | -4.5 | 69 | 0.16 | -3.5 | 69 | 0.22 | -4.5 | 69 | 0.34 |
| 13 | -1.5 | 66 | 0.28 | -2.5 | 67 | 0.16 | 2.5 | 61 | 0.16 |
| 14 | 0.5 | 61 | 0.03 | 0.5 | 61 | 0.16 | 2.5 | 59 | 0.16 |
| 15 | 10.5 | 48 | 0.22 | 8.5 | 49 | 0.09 | 9.5 | 50 | 0.03 |
| 16 | -2.5 | 67 | 0.09 | -2.5 | 67 | 0.03 | -5.5 | 70 | 0.09 |
| 17 | -2.5 | 67 | 0.03 | stopped |  |  | -4.5 | 69 | 0.09 |
| 18 | 0.5 | 62 | 0.47 | 0.5 | 63 | 0.22 | 0.5 | 63 | 0.22 |
| 19 | 0.5 | 63 | 0.09 | 0.5 | 62 | 0.28 | -2.5 | 66 | 0.28 |
| 20 | 4.5 | 57 | 0.16 | 4.5 | 56 | 0.09 | 6.5 | 54 | 0.41 |
| 21 | 3.5 | 59 | 0.03 | stopped |  |  | 2.5 | 61 | 0.09 |
| 22 | 5.5 | 54 | 0.41 | 6.5 | 54 | 0.22 | 8.5 | 52 | 0.41 |
| 23 | 1.5 | 61 | 0.03 | 1.5 | 61 | 0.16 | 2.5 | 60 | 0.16 |
| 24 | 2.5 | 59 | 0.41 | 2.5 | 59 | 0.16 | 6.5 | 54 | 0.53 |
| 25 | -4.5 | 70 | 0.09 | -3.5 | 68 | 0.41 | -9.5 | 75 | 0.28 |
| 26 | 3.5 | 58 | 0.22 | 3.5 | 58 | 0.09 | 2.5 | 60 | 0.09 |
| 27 | 2.5 | 58 | 0.47 | stopped |  |  | 3.5 | 59 | 0.28 |
| 28 | -8.5 | 75 | 0.22 | -6.5 | 74 | 0.03 | -7.5 | 74 | 0.09 |
| 29 | -2.5 | 67 | 0.03 | -2.5 | 67 | 0.09 | -2.5 | 67 | 0.22 |
| 30 | 1.5 | 61 | 0.09 | 0.5 | 61 | 0.28 | -1.5 | 65 | 0.16 |

![Offset before and after trim](figures/offset_histogram.png)

Every plot in this datasheet is drawn by doc/figures.py (`make figures`): the offset histogram
from the offset runs of the CI run of commit dda736f, the model's plots from the 28 model
linearity samples at tt named below, and the layout from build/gds/comparator_core.gds.

## Real-number model

model/jurel_gauge_model.sv is a real-number model of the analog top, driven by the controller
RTL unchanged. It takes every parameter from block runs that the model bench makes at the
same corner: the 17 tap voltages at the operating point with the multiplexer's leakage, each
unit capacitance of the sub-DAC, the capacitance of X and XR apart from the units, VCM, the
comparator's threshold at three trim codes (offset and trim step), the droop of X - XR with
the switches open, and the input-referred noise from the noise bench. kT/C noise is drawn on
X and XR at every sampling edge and comparator noise at every decision, both seeded.

The parameters that the model took at each corner, printed by the model bench of the CI run of commit dda736f
(every one of them is also in the bench's model.params):

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| T4, T8, T12, T16 (V) | 0.25000, 0.50000, 0.74999, 0.99999 | 0.24999, 0.49999, 0.74999, 1.00000 | 0.24995, 0.49989, 0.74983, 0.99977 |
| Tap DNL from those taps, no mismatch | 0.0002 LSB | 0.002 LSB | 0.0003 LSB |
| Unit capacitance, each of 16 | 5.148 fF | 5.633 fF | 4.663 fF |
| X apart from the units (wire and comparator input) | 12.73 fF | 13.25 fF | 12.28 fF |
| XR, whole | 95.07 fF | 103.36 fF | 86.85 fF |
| VCM | 0.500 V | 0.500 V | 0.500 V |
| Threshold of X - XR at the reset code | 0.695 mV | 0.586 mV | 0.492 mV |
| Threshold shift for each unit leg moved to Q | 1.409 mV | 1.311 mV | 1.507 mV |
| Droop of X - XR, switches open, comparator idle | -0.345 V/s | -0.070 V/s | -0.077 V/s |
| Comparator noise, rms a decision | 0.469 mV | 0.664 mV | 0.449 mV |
| Temperature for kT/C | 300.15 K | 273.15 K | 343.15 K |

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Codes of the five inputs, noiseless | 12, 69, 127, 186, 243 | 12, 69, 128, 186, 243 | 12, 69, 128, 186, 243 |
| ENOB near Nyquist, with noise | 7.72 bit | 7.59 bit | 7.77 bit |

With the parameters of 28 of the 30 mismatch samples at tt (make model-linearity, run in
this session on the present design), the model's DNL is at most 0.120 LSB (sample 18) and its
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
  range is correct (misuse bench at tt and ff_hot with -0.1 V and 1.1 V; the controller's bench
  around the model with -0.2, -0.01, 1.01 and 1.3 V).
- RST_N low at any cycle resets the controller at once, clears CAL_DONE and restarts the
  calibration when it rises again. The conversion in progress is lost and gives no DONE. In the
  misuse bench CAL_DONE rose 60.7 cycles after RST_N rose again and the next conversion was
  correct; the controller's bench around the model asserts RST_N early and late in every cycle
  of a conversion and of the calibration.
- A clock that stops leaves X and XR held and the controller where it was. With the clock held
  high for 2 ms from the first MSB trial, X - XR moved by -0.22 mV at tt and +0.04 mV at ff_hot
  and the code of 0.5 V was unchanged (misuse bench). The model's droop rates (up to 0.35 mV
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

The extracted core puts about 140 fF on P and Q, against 55 to 74 fF in the schematic, mostly
wiring to the leg source nets, VBP and VDDA. Its latch trips 7.3 us after the clock edge at
tt, 14.7 us at ss_cold and 3.3 us at ff_hot (noise bench, extracted core), so a decision has
settled well inside the 31.25 us that the comparator has while CLK is low.

The other blocks are not drawn. Their schematics carry estimated wire loads (6 fF on X and XR,
2 fF on each bus and on the booster node).

The bias cell sets 5 nA a branch across about 14.5 MOhm of rhigh (1360 Ohm per square) in
eight segments of 412 um. In rsil at 7 Ohm per square the same resistor would need two million
squares.

## Area and power

Analog power at 1 kS/s, from VDDA and VREF together and averaged over four conversion periods
after calibration, is 75.9 nW at tt, 21.2 nW at ss_cold and 1.28 uW at ff_hot (adc bench,
CI run of commit dda736f, extracted core). The specification gives power at tt only. The
stack takes 39.7 nA from VREF at tt, the bias cell about 10 nA, and the comparator's tail and
trim legs flow all the time, in reset as well. At ff_hot the stack alone draws 1.13 uA from VREF,
because its subthreshold current grows steeply with temperature.

VDDD is not in the specification's power row, but the same bench averages it over the same
periods: 234 nW at tt, 20.7 nW at ss_cold and 1.20 uW at ff_hot (adc bench, CI run of commit
dda736f, extracted core). It feeds the kit buffers of the control lines, the bench's clock
buffer and the decision latch; the controller runs as logic in Icarus and its own current is
not simulated. The spread between corners points at the decision latch for most of the tt
figure, an estimate that no run has split by block: each winning output climbs through its
inverter's threshold at the rate of the integration node, and the inverter conducts from VDDD
to VSS for a few us every decision (22.6 pC in one offset-bench comparison at tt) (Design failures, crowbar current of
the decision latch on VDDD). Budget VDDD for it.

| Block | Area | Source |
|---|---|---|
| Comparator core | 219.4 by 63.5 um, 13,933 um2 | drawn (layout/comparator_core.py) |
| Reference stack | about 40,000 um2 for 3,360 fingers of 10 um at L = 0.5 um, with its 15 tap capacitors of 2,000 um2 over it | estimate, not drawn |
| Bias resistor | about 4,000 um2 of rhigh | estimate, not drawn |

The sub-DAC, sampling switch, multiplexer and decision latch are small against the stack and
are not drawn.

## Verification

The sign-off command `signoff` runs every bench below at tt, ss_cold and ff_hot (30 fixed-seed
mismatch samples where a row asks for them) and holds each figure to its row. Its last line is
the verdict, and only SIGNOFF PASS is signed off.

| Bench | Circuit | Figures |
|---|---|---|
| adc | whole converter and controller, VREF through 200 Ohm, VIN through 100 kOhm; calibration, then 0.05, 0.27, 0.50, 0.73 and 0.95 V | worst error, calibration length, power, unsettled reads |
| offset | comparator core, bias cell, sampling switch and decision latch, plates on VSS; the controller's search with one comparison a bit, then a bisection of the residual | offset before trim, trim code, residual, unsettled reads |
| memory | as offset; ten comparisons 0.25 mV beyond the threshold on each side | disagreements, unsettled reads |
| hold | sampling switch, sub-DAC and comparator firing, plates stepped 0.4 V each way | drift of X - XR |
| noise | comparator core and bias cell in the integration phase, .noise | input-referred noise, an estimate |
| taps | stack with the idle multiplexer's leakage | tap DNL, INL, stack current |
| stack_powerup | stack from zero with VREF ramped | settling time of every tap to 0.1 LSB |
| startup | bias cell from zero with a supply ramp | settling time of the bias current |
| model | block runs of every cell, the model, and the whole converter at tt | code difference, ENOB |
| logic | controller reset test and the controller's bench around the model, in Icarus | unknown outputs, failures |
| flow | controller through OpenROAD-flow-scripts on ihp-sg13g2, timed at slow and fast corners with a 5% derate | setup and hold slack, routing violations |

Every bench that reads a comparator decision limits the time step through the evaluation
(100 ns in the adc bench, 50 ns elsewhere), and counts a read as unsettled when a latch output
is more than 10% from its rail at the moment of the read. Halving the step moved no threshold
by more than 0.04 mV with the schematic core. With the drawn core and the restore devices it
was repeated for the offset and memory benches at tt and the offset circuit at ss_cold and
ff_hot, with no change at their resolutions, but not for the whole-ADC run (Design failures,
latch regeneration).

Longer runs are kept outside CI and recorded in the README with their runs: the crossings of
process, supply, temperature and passives (three of four meet every figure; fast devices at
1.32 V and 70 C with slow passives miss the offset row with 3.78 mV), the soak (three of five
samples at ss_cold within 0.94 LSB; two miss with 2.13 and 2.16 LSB in their first conversion,
made before the stack had settled), offset drift, calibration noise, misuse, and the model's
linearity.

Four faults are planted in copies of the project, each a patch that the run applies and that
must make one row or check fail:

| Fault | Slip | Caught by |
|---|---|---|
| stack_nwell_to_vref | one stack device's n-well on VREF | tap_dnl |
| tap7_switch_always_on | the pmos of one bus A tap switch with its gate on VSS, which also moves the model's tap voltages | tap_dnl |
| leg5_row_on_leg6_switch | one row of trim leg 5 drawn on the leg 6 switch trunk in the layout script | LVS of the comparator core |
| lsb_plates_before_decision | the controller sets the LSB plates from the SAR register before the decision | logic_bench |
