# Jurel-Gauge datasheet

Jurel-Gauge is an 8-bit, 1 kS/s successive-approximation ADC for always-on supervision in
power-management chips on IHP SG13G2. It converts scaled rail and battery voltages from 0 to
VREF (1.0 V) for brown-out and wake decisions, calibrates its comparator offset after every
reset, and draws well under 100 nW from its analog supply and reference together.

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

RESULTS_TABLE

## Offset of every sample

OFFSET_TABLE

## Real-number model

model/jurel_gauge_model.sv is a real-number model of the analog top, driven by the controller
RTL unchanged. It takes every parameter from block runs that the model bench makes at the
same corner: the 17 tap voltages at the operating point with the multiplexer's leakage, each
unit capacitance of the sub-DAC, the capacitance of X and XR apart from the units, VCM, the
comparator's threshold at three trim codes (offset and trim step), the droop of X - XR with
the switches open, and the input-referred noise from the noise bench. kT/C noise is drawn on
X and XR at every sampling edge and comparator noise at every decision, both seeded.

MODEL_TABLE

## Limits of use

- VREF must come from at most 200 Ohm. The stack draws MODEL_VREF_CURRENT, and a larger source
  impedance moves every tap by the drop.
- VIN must come from at most 100 kOhm. The sampling switch and the sub-DAC settle through it
  in the track cycle.
- RST_N must stay low for 20 ms after VREF is applied, so the stack settles before the
  calibration, which otherwise trims against a stack still in motion.
- Inputs below 0 V read code 0 and inputs above VREF read 255, and the next conversion in
  range is correct (MISUSE_RUN).
- RST_N low at any cycle resets the controller within that cycle, clears CAL_DONE and restarts
  the calibration when it rises again. The conversion in progress is lost.
- A clock that stops leaves X and XR held. X - XR then drifts at the droop rate, so the code of
  the conversion in progress moves by DROOP_EFFECT.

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

POWER_AREA

## Verification

VERIFICATION
