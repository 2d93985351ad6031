# Jurel-Gauge

Jurel-Gauge is an always-on 8-bit, 1 kS/s successive-approximation ADC for power-management
chips on IHP SG13G2. It digitizes scaled rail and battery voltages for brown-out and wake
decisions, trims its comparator offset after every reset, and stays within the
specification's 100 nW from VDDA and VREF, and within the same 100 nW with VDDD counted too
(Results). Every block is a hand-written transistor schematic. The comparator core is also
drawn, by a layout script, and simulated extracted in the whole converter. The controller is
synthesizable SystemVerilog that runs in ngspice through d_cosim and through the kit's
OpenROAD flow, and a real-number model takes its parameters from block runs at each corner.

The DAC is a stack of 16 diode-connected sg13_lv pmos devices across the 1.0 V reference,
each in its own n-well tied to its source. Equal current forces equal drops, so the 17 taps
divide VREF into 16 segments. A tap multiplexer selects the segment for the four MSBs, and a
binary cap_cmim sub-DAC, whose bottom plates switch between the two ends of that segment,
interpolates the four LSBs. A 4 pF reservoir on the sub-DAC's input holds the plates while the
sampling switches open, so a source of up to 100 kOhm does not move the sample. The
comparator is a StrongARM with a thick-oxide input pair, a seven-bit current trim and a
quarter centring leg, compared against a replica hold node XR that is sampled on the same
edge as X. A strobed regenerative latch on VDDA takes its decision on the rising edge of CLK,
half a cycle after the core fired, and sets a NAND2 latch for CMP. One kit buffer takes CLK
for both the strobe and the controller, whose clock passes through two rhigh and cap_cmim
stages (clock_delay), so it reads CMP and resets the core only after the strobe.

The bias cell's 12 MOhm resistor is rhigh (1360 Ohm per square). The specification names
rsil, but at 7 Ohm per square the same resistor would need about 1.7 million squares.

```
            VREF (1.0 V, at most 200 Ohm)
              |
        +-----------+   T1..T15   +---------+  A, B  +---------+
        | tap_stack |------------>| tap_mux |------->| sub_dac |--- X ---+
        | 16 pmos   |             | 2 x 16:1|        | 8 4 2 1 |         |   +-----------------+   +----------------+
        +-----------+             +---------+        | + term  |         +-->|                 |   | decision_latch |
              |                        ^ VIN         | 4 pF in |             | comparator_core |-->| strobed by CLK |--> CMP
             VSS                       |             +---------+             |  trim 7 + 1/4   |   | and CK, NAND2  |
                                       |                  ^ VIN          +-->|  (laid out)     |   +----------------+
  VIN (100 kOhm max) ------------------+------------------+              |   +-----------------+
                                                                         |          ^ VBP
                          +---------------+ X, XR to VCM                 |   +-----------+
                          | sample_switch |----------------------- XR ---+   | bias_cell |
                          | booster, VCM  |                                  +-----------+
                          +---------------+
  CLK --> kit buffer --> strobe; clock_delay, 2 rc stages --> CLKD --> sar_controller (SystemVerilog) --> switches, CK, trim
                                                                       ^ CMP                              DOUT[7:0], DONE, CAL_DONE
```

The datasheet (doc/) gives the ports, timing, calibration, every characteristic at every
corner with the run that made it, the offset of every mismatch sample, the model's
parameters, and the limits of use.

## Results

The table gives every row of the specification and of the project's own configuration at
every corner, from `bash .ci/run` on a clean clone of commit c192a33 on 2026-12-24, with an
empty HOME and ../shared beside it. That run ended SIGNOFF PASS for jurel_gauge and SIGNOFF
PASS for the comparator_core configuration, and took 136 (8165 s) minutes on 8 cores, over the
90-minute limit (below). From its 79th minute two profiling runs of this session shared the machine for about 10
minutes, and from its 119th minute a check of the submitted commit and then runs outside CI
did, up to 18 simulations on the 8 cores, so its time is an upper bound.

The submitted commit differs from c192a33 in three ways that cut CI's time, in the documents,
and in runs outside CI. The adc bench converts the five inputs rising only: its run is the
first 9.2 ms of c192a33's, with the same circuit, steps and events, so its codes, reads,
calibration and taps are those of the first five conversions below, and its power is
averaged over four conversion periods in place of nine. The model bench takes its transistor
codes at tt from that adc run in place of making the same run again. Its own CI has not been
run here. A run of its adc and model benches together at tt (`signoff sim` on commit c988cac's
benches, this session) checked both changes: the adc bench read 12, 69, 128, 187, 243 (worst
0.62 LSB), 60.9 calibration cycles, 84.7 nW and 92.9 nW with VDDD, no unsettled read and a
read margin of 67.1, in 87 minutes on a shared machine, and the model bench took its
transistor codes from that run (code difference 1 LSB, ENOB 7.68 bit). Every row that the two
benches hold was met at tt. The other three corners of it have not run. With the CPU times of c192a33 below, its CI should take about 100 minutes, still
over the 90-minute limit; that is listed in signoff/pending.

Transistor figures come from the whole circuit with the comparator core extracted from its
layout and every other block as a schematic with estimated wire loads (signoff prints "met on
the schematic" for them, because not every block is extracted). The controller's RTL runs in
Icarus through d_cosim. ff_hot_wcs is ff, 1.32 V and 70 C with slow passives.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_wcs | Status |
|---|---|---|---|---|---|---|
| adc_typ, whole ADC at tt, ten conversions | at most 1.5 LSB | 0.62 LSB | | | | met |
| adc, whole ADC at every corner, ten conversions | at most 1.5 LSB | 0.62 LSB | 0.50 LSB | 0.62 LSB | 0.70 LSB | met |
| cal_cycles | at most 64 cycles | 60.9 | 60.9 | 60.9 | 60.9 | met |
| power, VDDA and VREF over nine conversion periods | at most 100 nW | 84.6 nW | 24.3 nW | 1313 nW | 1288 nW | met at tt, the row's corner |
| total_power, VDDA, VREF and VDDD, same periods | at most 100 nW | 92.8 nW | 26.9 nW | 1369 nW | 1354 nW | met at tt, the row's corner |
| model_agreement, five codes at tt | at most 1 LSB | 1 LSB | | | | met |
| enob, model, stretch | at least 7.3 bit | 7.68 bit | 7.61 bit | 7.69 bit | 7.70 bit | met |
| offset, residual after calibration, 30 samples | at most 1.9 mV | 0.0625 to 0.4375 mV | 0.0625 to 0.4375 mV | 0.0625 to 0.4375 mV | 0.0625 to 0.4375 mV | met |
| offset_reads, unsettled reads of the offset search, 30 samples | 0 | 0 | 0 | 0 | 0 | met |
| read_margin, least of the offset search, 30 samples | at least 2 | 63.5 | 58.4 | 54.2 | 91.7 | met |
| decision_time, slowest core decision at 1 mV after trim, 30 samples | at most 15.6 us | 7.85 us | 10.98 us | 6.49 us | 15.09 us | met |
| noise, estimate from .noise | at most 1.0 mV | 0.545 mV | 0.733 mV | 0.480 mV | 0.512 mV | met |
| tap_dnl, 30 samples | at most 0.9 LSB | | | worst 0.085 LSB over tt, ss_cold and ff_hot | | met |
| bias_startup | at most 100 us | 44.0 us | 58.5 us | 25.9 us | 39.9 us | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | | met |
| flow_setup, flow_hold, flow_routing | at least 0 ns, 0 | 8.009 ns, 0.127 ns, 0 | | | | met |
| stack_wait | at most 20 ms | 0.42 ms | 10.4 ms | 0.013 ms | 0.017 ms | met |
| hold_drift | at most 1 mV | 0.147 mV | 0.167 mV | 0.664 mV | 0.085 mV | met |
| adc_reads, unsettled of the whole-ADC run's reads | 0 | 0 | 0 | 0 | 0 | met |
| tap_settled, worst tap at RST_N release | at most 0.1 LSB | 0.0004 LSB | 0.0004 LSB | 0.00002 LSB | 0.00002 LSB | met |
| comparator_memory, six decisions each side | 0 | 0 of 12 | 0 of 12 | 0 of 12 | 0 of 12 | met |
| memory_reads | 0 | 0 | 0 | 0 | 0 | met |
| decision_charge, from VDDA a decision | at most 0.1 pC | 0.0195 pC | | | | met |
| comparator_core: core_noise, DRC, LVS, extraction, planted layout fault | | 0.545 mV | 0.733 mV | 0.480 mV | | SIGNOFF PASS |

The ten conversions read 12, 69, 128, 187, 243 and then 243, 187, 128, 69, 12 at tt. ss_cold read 12, 69, 128, 186, 243 rising and 127 for
0.50 V falling, ff_hot 12, 68, 128, 186, 243 both ways and ff_hot_wcs 12, 68, 128, 186, 242
both ways; the ideal codes of 0.05, 0.27, 0.50, 0.73 and 0.95 V are 12.8, 69.1, 128.0, 186.9
and 243.2. The model read 12, 69, 127, 186 and 243 at tt against the transistors' 12, 69, 128,
187 and 243 in the model bench's own whole-ADC run, one code apart at 0.50 and 0.73 V. Every
offset run finished, every read of the 120 offset searches and of the whole-ADC runs was
settled, and no whole-ADC run fell back to a transient operating point. The residuals are the
centres of the bisection's last 0.125 mV step. The four planted faults were all caught
(tap_dnl for the stack's well and the always-on tap switch, LVS for the layout slip, logic_bench for the controller slip).

CPU time of each bench in the CI run of c192a33, as the wall time of one run on a machine
whose 8 cores were all busy:

| Bench | Runs in CI | Time of one run | In all |
|---|---|---|---|
| adc | 4 | 124 to 132 min (14.2 simulated ms, about 7 to 8 minutes a simulated ms) | 512 min |
| model | 4 | 9.2 min of block runs at each corner, and at tt a whole-ADC run of 9.2 ms that took 82 min | about 120 min |
| offset | 120 | 155 to 214 s (14 comparisons) | about 350 min |
| memory | 4 | 7.3 to 8.4 min, while the machine was shared | about 31 min |
| hold | 4 | about 4 to 5 min | about 18 min |
| startup, noise, stack_powerup, taps, logic, flow | | under 2 min each | under 15 min |

The whole-ADC runs set CI's time. They took about 7 to 8 CPU-minutes a simulated millisecond,
twice the 3.2 to 3.5 minutes of the CI run of commit 3776d14; at each clock edge the circuit's
own events (the strobe, clock_delay's two rc stages into their buffers, the controller's
bridges and the switches) take about as many time points as the rest of the half cycle at the
100 ns step limit (Design failures, CI past its time). Halving the step was checked on the
present read path for the offset and memory benches (Datasheet, Verification); the same check
of the whole-ADC run has not been made on the present design.

## Runs outside CI

Each run below is a make target outside CI, run with `signoff sim` on the configurations in
signoff/outside_ci, which use the same simulator options as CI. The crossings, offset
before trim and calibration noise runs of this section ran in this session on the design and
benches of the CI run of commit c192a33 (make targets as of commit 4615e2c, offset before trim
as of 67c7090), sharing the 8 cores with the end of that CI run.

**Crossings** (`make crossings`, no mismatch, this session). The shortest bench of each block
at the four crossings that the specification's ranges allow, every run finished:

| Figure | Limit | ss, 1.08 V, 0 C, wcs | ff, 1.08 V, 70 C, bcs | ss, 1.08 V, 0 C, bcs | ff, 1.32 V, 70 C, wcs |
|---|---|---|---|---|---|
| Tap DNL | at most 0.9 LSB | 0.0019 LSB | 0.0002 LSB | 0.0019 LSB | 0.0003 LSB |
| Stack settling | at most 20 ms | 10.4 ms | 0.013 ms | 8.45 ms | 0.017 ms |
| Bias start-up | at most 100 us | 58.5 us | 27.3 us | 36.1 us | 39.9 us |
| Hold drift | at most 1 mV | 0.167 mV | 0.418 mV | 0.108 mV | 0.085 mV |
| Memory disagreements, six decisions a side | 0 | 0 | 0 | 0 | 0 |
| Decision charge from VDDA | | 0.0115 pC | 0.110 pC | 0.0116 pC | 0.128 pC |
| Offset residual after the trim search | at most 1.9 mV | 0.1875 mV (code 65) | 0.3125 mV (code 64) | 0.1875 mV (code 65) | 0.3125 mV (code 64) |
| Unsettled reads, offset and memory | 0 | 0 | 0 | 0 | 0 |
| Read margin, least of the offset search | at least 2 | 61.9 | 41.3 | 34.5 | 102.9 |
| Core's decision time at 1 mV after trim | at most 15.6 us | 9.75 us | 4.46 us | 5.98 us | 11.01 us |
| Noise, an estimate | at most 1.0 mV | 0.733 mV | 0.498 mV | 0.796 mV | 0.512 mV |

Slow devices at 1.08 V and 0 C with bcs passives, where the one-stage clock delay left a read
margin of 1.6 in the review, now give 34.5: the two-stage delay is longer there, and the
latch resolves in a fraction of a nanosecond from core outputs at the rails. Every figure is
met, so the crossings leave signoff/pending.

**Soak** (`make soak`, ss_cold, 5 mismatch samples) has not run on the present design. One
whole-ADC run of ten conversions takes about two CPU-hours on it (Results), so its five
samples did not fit in this session beside CI and the shorter runs. Its last complete run, on
the old decision latch and from an operating point that fell back to a transient one, missed
with 2.13 and 2.16 LSB in samples 3 and 5, from conversions made while tap 4 still stood 19 mV
low. It stays listed in signoff/pending.

**Offset before trim** (`make offset-before`, tt and ss_cold, 30 mismatch samples each, this
session). The offset bench's circuit, instances and seeds bisected to 1 mV at the reset code
with the quarter leg off, so sample N is CI's offset sample N: -9.5 to 6.5 mV at tt (standard
deviation 3.1 mV) and -8.5 to 6.5 mV at ss_cold (2.8 mV), every run finished, no unsettled
read, read margin at least 58.4. The configuration outside CI has no ff_hot or ff_hot_wcs
corner, so those two corners have no figure before trim; that is listed in signoff/pending.

**Calibration noise** (`make calibration-noise`, tt, no mismatch, seeded comparator noise of
0.545 mV rms and kT/C noise, the controller's three and seven votes, this session). Seeds 1 to
4 ran through the make target and seeds 5 to 23 through the same `signoff sim` command with
those seeds, into folders of their own; seeds 24 to 30 had not finished when the session
ended. The 23 calibrations finished with no unsettled read, on trim codes 62 to 65, leaving
0.22 to 0.97 mV (seed 22 on code 62 with 0.97 mV, every other seed on 64 or 65 with 0.53 or
0.22 mV); the votes of one bit disagreed 0 to 3 times a calibration. The row stays in
signoff/pending until all 30 seeds have run.

**Model linearity** (`make model-linearity`, 30 mismatch samples at tt, ss_cold and ff_hot) has
not run on the present design: its 90 block runs take about 14 CPU-hours on it (9 minutes a
sample, most of it the three threshold bisections). Its last run, on an earlier core and
decision path, gave DNL of at most 0.182 LSB over all 256 codes in the 81 of 90 samples that
gave parameters (Datasheet, Real-number model). It stays listed in signoff/pending.

**Offset drift and misuse** ran on the old decision latch in earlier sessions and have not been
repeated on the strobed decision path. Their last figures, kept as records of that design: with
a 0 C trim kept at 70 C the residual exceeded 1.9 mV in 9 of 30 samples (up to 6.53 mV), which
is why the controller recalibrates in place of every 1024th conversion, and recalibrating at
70 C left 0.03 to 0.66 mV; out-of-range inputs, a clock stopped for 2 ms and a reset in
mid-conversion all recovered at tt and ff_hot. No row of the specification rests on them.

## Use

Two commands do all of the set-up and checking:

```
make sim     # whole ADC at the typical corner: prints the five codes, their errors, cal_cycles and the power figures
make test    # builds the controller and the core's layout, runs the unit and logic testbenches, then signoff run on every configuration
```

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog, KLayout, OpenROAD with
OpenROAD-flow-scripts (`8.009 ns, 0.127 ns, 0_HOME`), Yosys, Python 3, GNU make, the IHP SG13G2 kit under
`PDK_ROOT`, and the sign-off command `signoff`. The last line that `signoff run` prints is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, signoff/pending, which CI prints after every run. `.ci/run` checks for
these tools and calls `make test`.

Longer runs are make targets outside CI, each writing under build/outside_ci:

| Target | Run |
|---|---|
| `make soak` | whole ADC at ss_cold, ten conversions back to back across 0.49 V and 1 mV beside taps 4 and 12, five mismatch samples |
| `make misuse` | whole ADC at tt and ff_hot with inputs of -0.1 V and 1.1 V, a clock stopped for 2 ms and a reset in mid-conversion |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges |
| `make offset-before` | the offset before trim of each mismatch sample at tt and ss_cold, the offset bench's circuit and draws at the reset code |
| `make offset-drift` | trim found at 0 C, kept at 70 C, then found again, 30 samples |
| `make calibration-noise` | the calibration with seeded comparator and kT/C noise, 30 seeds at tt |
| `make model-linearity` | DNL, INL and offsets before and after trim from the model, 30 samples at each corner |
| `make figures` | the datasheet's plots, from the last model-linearity and sign-off runs |

## Documents

- Datasheet (doc/): the reference manual for integration.
- Design review (doc/): the review of the plan, its failing cases and what covers each.
- Design failures (doc/): the design failures met so far, with cause and fix.
