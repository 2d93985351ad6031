# Jurel-Gauge

Jurel-Gauge is an always-on 8-bit, 1 kS/s successive-approximation ADC for power-management
chips on IHP SG13G2. It digitizes scaled rail and battery voltages for brown-out and wake
decisions. Its specification asks for a comparator offset within 0.5 LSB after a start-up
calibration, and under 100 nW with the reference current. Every block is drawn as
transistors, and the whole converter meets its conversion, calibration and power rows at all
three corners on the schematic. The layout, the real-number model and the controller's flow
are not done yet.

The DAC is a stack of 16 diode-connected sg13_lv pmos devices across the 1.0 V reference,
each in its own n-well tied to its source. Equal current forces equal drops, so the 17 taps
divide VREF into 16 segments. A tap multiplexer selects the segment for the four MSBs, and a
binary cap_cmim sub-DAC, whose bottom plates switch between the two ends of that segment,
interpolates the four LSBs. The comparator is a StrongARM with a thick-oxide input pair, a
six-bit current trim, a searched half leg and a quarter centring leg, compared against a
replica hold node XR that is sampled on the same edge as X. Its outputs each drive one kit
inverter, and the inverters set a NAND2 latch, so OUTP and OUTN see the same load whatever
the latch holds.

```
            VREF (1.0 V, at most 200 Ohm)
              |
        +-----------+   T1..T15   +---------+  A, B  +---------+
        | tap_stack |------------>| tap_mux |------->| sub_dac |--- X ---+
        | 16 pmos   |             | 2 x 16:1|        | 8 4 2 1 |         |   +-----------------+
        +-----------+             +---------+        | + term  |         +-->|                 |
              |                        ^ VIN         +---------+             | comparator_core |--> INV, NAND2 latch --> CMP
             VSS                       |                  ^ VIN              |  trim 7 + 1/4   |
                                       |                  |          +-->|                 |
  VIN (100 kOhm max) ------------------+------------------+          |   +-----------------+
                                                                     |          ^ VBP
                          +---------------+ X, XR to VCM             |   +-----------+
                          | sample_switch |------------------- XR ---+   | bias_cell |
                          | booster, VCM  |                              +-----------+
                          +---------------+
  CLK, RST_N --> sar_controller (SystemVerilog, VDDD) --> kit buffers --> switches, trim
                       ^ CMP                            DOUT[7:0], DONE, CAL_DONE
```

## Results

The table gives every row of the specification and of the project's own configuration at
every corner, from `bash .ci/run` on a clean clone of commit 6a8246b on 2026-12-23 (SIGNOFF
PASS for the comparator_core configuration, SIGNOFF OPEN for jurel_gauge). Figures marked extracted come from the drawn comparator core in
its own configuration. Every other figure is from transistor-level schematics with estimated
wire loads and the controller's RTL in Icarus through d_cosim.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| adc_typ, whole ADC at tt | at most 1.5 LSB | 0.7 LSB | | | met |
| adc, whole ADC at every corner | at most 1.5 LSB | 0.7 LSB | 0.7 LSB | 0.7 LSB | met |
| cal_cycles | at most 64 cycles | 60.9 | 60.9 | 60.9 | met |
| power at 1 kS/s, VDDA and VREF, averaged over four conversions | at most 100 nW | 66.8 nW | | | met |
| offset, residual after calibration, 30 samples | at most 1.9 mV | 0.03 to 0.59 mV | 0.03 to 0.53 mV (29 samples) | 0.03 to 0.78 mV (29 samples) | pending, one run stops at each of ss_cold and ff_hot |
| offset before trim, same samples | | -9.5 to 7.5 mV | -9.5 to 6.5 mV | -14.5 to 16.5 mV | |
| noise, estimate from .noise, schematic | at most 1.0 mV | 0.71 mV | 0.95 mV | 0.72 mV | met on the schematic |
| core_noise, estimate from .noise, extracted | at most 1.0 mV | 0.45 mV | 0.65 mV | 0.46 mV | met |
| tap_dnl, 30 samples | at most 0.9 LSB | 0.078 LSB | 0.067 LSB | 0.085 LSB | met |
| bias_startup | at most 100 us | 42.8 us | 57.5 us | 26.1 us | met |
| stack_wait | at most 20 ms | 0.41 ms | 10.4 ms | 0.012 ms | met |
| hold_drift | at most 1 mV | 0.041 mV | 0.059 mV | 0.014 mV | met |
| adc_reads, memory_reads, unsettled decisions | 0 | 0 | 0 | 0 | met |
| offset_reads | 0 | 0 | 0 (29 samples) | 0 (29 samples) | pending with offset |
| comparator_memory, ten comparisons 0.25 mV beyond the threshold each side | 0 disagreements | 0 | 0 | 0 | met |
| logic_reset, Icarus | 0 unknown outputs | 0 | | | met |
| model_agreement, enob, logic_bench, flow rows | | not built | | | pending |

The five conversions read 12, 68, 127, 186 and 242 at every corner, against ideal codes of
12.8, 69.1, 128.0, 186.9 and 243.2. The offset row holds the extracted core, and its one
stopped run at ss_cold (sample 8) and at ff_hot (sample 22) is described in Design failures.

Time of each bench, from single-thread runs of `signoff sim` in this session, except taps,
startup and stack_powerup, whose times are from the previous landing's CI run:

| Bench | Runs in CI | Time of one run |
|---|---|---|
| adc | 3 | 21 min |
| offset | 90 | 31 s |
| memory | 3 | 67 s |
| hold | 3 | 44 s |
| noise | 3 and 3 extracted | 5 s |
| taps | 90, and 90 more for the planted fault | 1 s |
| startup | 3 | 19 s |
| stack_powerup | 3 | 1 s |

The whole of `.ci/run` for commit 6a8246b took 1820 s of wall time on 8 cores, for its first
17 minutes alongside a run of the commit before, which took 1735 s.

The rows that are not met, and every part not built yet, are listed with their reasons in
signoff/pending, which CI prints after every run.

## Use

Two commands do all of the set-up and checking:

```
make sim     # whole ADC at the typical corner: prints the five codes, their errors, cal_cycles and power_nw
make test    # builds the controller and the core's layout, runs the unit and logic testbenches, then signoff run on every configuration
```

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog, KLayout, Python 3, GNU make, the IHP
SG13G2 kit under `PDK_ROOT`, and the sign-off command `signoff`. The last line that `signoff run`
prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list. `.ci/run` checks for these tools and calls `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V, analog and logic, and ground |
| VREF | input | 1.0 V reference from at most 200 Ohm. Load 39.8 nA at tt (taps bench, operating point of the schematic), and about 1.1 uA at ff_hot by the plan's operating points of the bare stack |
| VIN | input | 0 to VREF, from a source impedance up to 100 kOhm |
| CLK | input | 16 kHz, 50% duty |
| RST_N | input | low resets the controller and restarts calibration |
| DOUT[7:0], DONE | output | code and its strobe, once a conversion |
| CAL_DONE | output | high once the trim is set |

RST_N must stay low after VREF is applied until the stack has settled. The stack_wait row
holds the settling time from VREF to every tap within 0.1 LSB at every corner to
20 ms, which is the wait that this datasheet states. The stack settled in 10.4 ms at ss_cold
in the run above.

## Operation

After RST_N rises, every sub-DAC plate is placed on VSS and X and XR are sampled from VCM
before each of 29 comparisons. Seven trim bits are searched MSB first, with three votes a bit
and seven votes for the last two, and the quarter leg is then switched on. CAL_DONE rises 61
cycles after reset release (adc runs of the results table, schematic). The controller repeats the calibration in place of every 1024th
conversion, so a trim found cold follows the die as it warms.

The comparator fires while CLK is low and is read on the next rising edge. Its tail current
flows in reset as well, through the input pair into the reset devices, so the pair conducts
from the clock edge together with the trim legs and its common source carries no state from
the last decision. The trim legs are switched on only while the comparator fires.

A conversion takes 16 cycles.

| Cycle | Action |
|---|---|
| 15 | DOUT and DONE of the last conversion, plates to VIN, switches closed |
| 1 | switches open, VIN is sampled |
| 2 | plates to bus A, bus A precharged to VIN |
| 3 to 10 | four MSBs, two cycles each: tap selected and comparator fired, then decision and precharge |
| 11 | segment ends on buses A and B, first LSB fired |
| 12 to 14 | three LSBs, one cycle each |

## Layout

The comparator core is drawn by layout/comparator_core.py, a klayout.db script that places
the kit's PCells and wires them (`make layout` writes build/gds/comparator_core.gds). The
block is 219.4 by 63.5 um (13,933 um2). The P-side trim legs and their switches are drawn once
and placed again mirrored for the Q side, with the 68-finger tail in the centre column. The
thick-oxide input pair is common-centroid in two rows with a dummy at each end, inside its own
n-well ring tied to TAIL. The integration capacitors and the latch halves are mirror images,
and the whole array sits inside a substrate ring. The comparator_core configuration checks it
for DRC, LVS and core_noise on the extracted netlist.

The extracted core puts about 142 fF on P and Q at tt, against 55 to 74 fF in the schematic,
mostly wiring to the leg source nets, VBP and VDDA. Its latch trips 6.9 us after the clock
edge at tt and 15.1 us at ss_cold (noise bench of the comparator_core configuration), about
twice the schematic's time. The whole-ADC, offset and memory benches still simulate the
schematic core.

## Bias resistor

The bias cell sets 5 nA a branch across about 14.5 MOhm, which is rhigh (1360 Ohm per square)
in eight segments of 412 um. In rsil at 7 Ohm per square the same resistor would need two
million squares, far more area than the whole converter.

## Documents

- Design review (doc/): the review of the plan, its failing cases and what covers each.
- Design failures (doc/): the design failures met so far, with cause and fix.
