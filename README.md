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
half a cycle after the core fired, and sets a NAND2 latch for CMP. The controller takes its
clock through an rhigh and cap_cmim delay into one kit buffer, so it reads CMP and resets the
core only after the strobe.

The bias cell's 14.5 MOhm resistor is rhigh (1360 Ohm per square). The specification names
rsil, but at 7 Ohm per square the same resistor would need about two million squares.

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
  CLK --> rc delay, kit buffer --> CLKD --> sar_controller (SystemVerilog) --> switches, CK, trim
                                               ^ CMP                         DOUT[7:0], DONE, CAL_DONE
```

The datasheet (doc/) gives the ports, timing, calibration, every characteristic at every
corner with the run that made it, the offset of every mismatch sample, the model's
parameters, and the limits of use.

## Results

The table gives every row of the specification and of the project's own configuration at
every corner, from `bash .ci/run` on a clean clone of commit 3776d14 on 2026-12-23/24, with an
empty HOME and ../shared beside it. That run took 3727 s on 8 cores and ended SIGNOFF PASS
for the comparator_core configuration and SIGNOFF FAIL for jurel_gauge, on three rows that
were not yet on the pending list: offset, offset_reads and adc_reads. The submitted commit
differs from 3776d14 in its documents and in signoff/pending, which now lists those three
rows with their figures, so its CI ends SIGNOFF OPEN. The submitted commit's own CI has not
been run here.

Transistor figures come from the whole circuit with the comparator core extracted from its
layout and every other block as a schematic with estimated wire loads (signoff prints "met on
the schematic" for them, because not every block is extracted). The controller's RTL runs in
Icarus through d_cosim. ff_hot_wcs is ff, 1.32 V and 70 C with slow passives.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_wcs | Status |
|---|---|---|---|---|---|---|
| adc_typ, whole ADC at tt, ten conversions | at most 1.5 LSB | 0.50 LSB | | | | met |
| adc, whole ADC at every corner, ten conversions | at most 1.5 LSB | 0.50 LSB | 0.50 LSB | 0.62 LSB | 0.70 LSB | met |
| cal_cycles | at most 64 cycles | 60.9 | 60.9 | 60.9 | 60.9 | met |
| power, VDDA and VREF over nine conversion periods | at most 100 nW | 81.1 nW | 21.1 nW | 1312 nW | 1290 nW | met at tt, the row's corner |
| total_power, VDDA, VREF and VDDD, same periods | at most 100 nW | 87.8 nW | 22.7 nW | 1361 nW | 1343 nW | met at tt, the row's corner |
| model_agreement, five codes at tt | at most 1 LSB | 1 LSB | | | | met, one code apart (pending, model_codes) |
| enob, model, stretch | at least 7.3 bit | 7.71 bit | 7.59 bit | 7.77 bit | 7.75 bit | met |
| offset, residual after calibration, 30 samples | at most 1.9 mV | 0.03 to 0.47 mV | 0.03 to 6.91 mV, 12 runs with a stopped comparison | 0.03 to 0.59 mV | 0.03 to 0.59 mV, 1 run with a stopped comparison | missed at ss_cold, pending |
| offset before trim, same samples | | -9.5 to 6.5 mV | -17.5 to 5.5 mV | -9.5 to 7.5 mV | -11.5 to 8.5 mV | |
| noise, estimate from .noise | at most 1.0 mV | 0.47 mV | 0.66 mV | 0.45 mV | 0.50 mV | met |
| tap_dnl, 30 samples | at most 0.9 LSB | | | worst 0.085 LSB over the three corners | | met |
| bias_startup | at most 100 us | 52.3 us | 69.4 us | 30.2 us | 46.1 us | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | | met |
| flow_setup, flow_hold, flow_routing | at least 0 ns, 0 | 8.009 ns, 0.127 ns, 0 | | | | met |
| stack_wait | at most 20 ms | 0.42 ms | 10.4 ms | 0.013 ms | 0.017 ms | met |
| hold_drift | at most 1 mV | 0.134 mV | 0.180 mV | 0.429 mV | 0.165 mV | met |
| adc_reads, unsettled of 109 reads | 0 | 0 | 0 | 30 | 0 | missed at ff_hot, pending |
| tap_settled, worst tap at RST_N release | at most 0.1 LSB | 0.0004 LSB | 0.0003 LSB | 0.00002 LSB | 0.00002 LSB | met |
| offset_reads, unsettled reads of the offset search | 0 | 0 | 148 | 0 | 58 | missed, pending |
| comparator_memory | 0 | 0 | 0 | 0 | 0 | met |
| memory_reads | 0 | 0 | 0 | 0 | 0 | met |
| decision_charge, from VDDA a decision | at most 0.1 pC | 0.0196 pC | | | | met |

The ten conversions read 12, 69, 128, 186, 243 and then 243, 186, 128, 69, 12 at tt, the ideal
codes of 0.05, 0.27, 0.50, 0.73 and 0.95 V. ss_cold reads 127 for 0.50 V, ff_hot 68 for 0.27 V,
and ff_hot_wcs 68, 127 and 242. Every falling conversion gave the same code as its rising
twin. The model read 12, 69, 128, 187 and 243 at tt, so it differs from the transistors by one
code at 0.73 V. No whole-ADC run fell back to a transient operating point. The four planted
faults were all caught (tap_dnl for the stack's well and the always-on tap switch, LVS for the
layout slip, logic_bench for the controller slip).

The offset rows miss at ss_cold. Six of its 30 samples gave residuals of 4.03 to 6.91 mV, five
of them with every read of the search unsettled, and 12 runs had a comparison stop with
timestep too small about 30 ns into the strobe edge, which signoff counts as a run without a
value. At ff_hot_wcs 7 samples read some comparisons unsettled (58 reads in all) while their
residuals stayed under 0.6 mV, and one run had a stopped comparison. tt and ff_hot are clean.
In the whole-ADC run at ff_hot, 30 of the 109 reads found the strobed latch still precharged
when CLKD rose 4.0 ns after CLK, so the controller took CMP's previous state there. The
conversions were still correct, and the same run at ff_hot_wcs, whose clock delay is 9.3 ns
with slow passives, read none unsettled. These three rows are on signoff/pending and their
causes are not yet found (Design failures, offset reads on the strobed latch).

CPU time of each bench in the CI run of 3776d14, as the wall time of one run. No core carried
two runs except at the start, where the comparator core's configuration ran beside them on one
core, so the wall time stands close to the CPU time:

| Bench | Runs in CI | Time of one run | In all |
|---|---|---|---|
| adc | 4 | 46 to 50 min (14.2 simulated ms, 3.2 to 3.5 min a simulated ms) | 193 min |
| model | 4 | 3 to 4 min at ss_cold, ff_hot and ff_hot_wcs; 37 min at tt, with its whole-ADC run of 9.2 ms | 46 min |
| offset | 120 | 81 to 125 s | 190 min |
| memory | 4 | 5 min | 21 min |
| hold | 4 | about 2.3 min | 9 min |
| startup | 4 | under 1 min | 3 min |
| noise | 4 | under 15 s | 1 min |
| taps | 90, and 180 more for the two planted stack and multiplexer faults | about 1 s | 1 min |
| stack_powerup | 4 | 1 s | |
| logic, flow | 1 each | under 3 min | |

The whole-ADC runs start first, because the model's rows now come before the comparator's, and
they set the 62-minute wall time. The CPU time of a simulated millisecond came down from
about 6 minutes, as measured on the old analog top with its second row of 67 control buffers,
to 3.2 to 3.5 minutes. A clock delay of twelve kit delay gates had tripled it (440 s against
146 s for 0.6 simulated ms at tt, scratch runs of this session), so the delay is an rc into one
kit buffer. Halving the step was checked for the offset bench (100 ns against 50 ns at tt and
ss_cold, no mismatch: the same offset, trim code and residual) and the memory bench (50 ns
against 25 ns at tt: the same threshold, no disagreement, decision charge 0.0196 against
0.0195 pC). The same check of the whole-ADC run was started on a short run and stopped
unfinished, so it is not made on the present design.

## Runs outside CI

Each run below is a make target outside CI, run with `signoff sim` on the configurations in
signoff/outside_ci, which now use the same simulator options as CI (trtol=1 included). Each
paragraph says which design it ran on. Runs made before the strobed decision path describe
the old decision latch (kit inverters with restore devices) and are kept as records of that
design, not of the present one.

**Crossings** (`make crossings`, no mismatch, run in this session on the strobed decision
path and the input reservoir). The comparator benches have no clock delay of their own, so
the run holds for the present design, but for the two hold runs and the one memory figure
noted below. The shortest bench of each block at the four crossings that the specification's
ranges allow:

| Figure | Limit | ss, 1.08 V, 0 C, wcs | ff, 1.08 V, 70 C, bcs | ss, 1.08 V, 0 C, bcs | ff, 1.32 V, 70 C, wcs |
|---|---|---|---|---|---|
| Tap DNL | at most 0.9 LSB | 0.0019 LSB | 0.0002 LSB | 0.0019 LSB | 0.0003 LSB |
| Stack settling | at most 20 ms | 10.4 ms | 0.013 ms | 8.45 ms | 0.017 ms |
| Bias start-up | at most 100 us | 69.4 us | 32.0 us | 42.7 us | 46.1 us |
| Hold drift | at most 1 mV | 0.177 mV | operating point failed | 0.068 mV | operating point failed |
| Memory disagreements | 0 | 0 | 0 | 0 | 0 |
| Decision charge from VDDA | | lost to a bench fault | 0.109 pC | 0.011 pC | 0.123 pC |
| Offset residual, trim code 64 at every crossing | at most 1.9 mV | 0.34 mV | 0.094 mV | 0.41 mV | 0.031 mV |
| Unsettled reads, offset and memory | 0 | 0 | 0 | 0 | 0 |
| Noise, an estimate | at most 1.0 mV | 0.66 mV | 0.46 mV | 0.72 mV | 0.50 mV |

The crossing of fast devices at 1.32 V and 70 C with slow passives, which missed the offset
row with 3.78 mV in the last run on the old latch and without trtol=1, now leaves 0.031 mV.
The hold bench's operating point failed at both fast, hot crossings, and so did ngspice's
transient fallback. The hold bench now holds X, XR and CMP by .ic in its operating point,
as the offset bench does, and with that it gave 0.165 mV at ff_hot_wcs, the same devices and
passives as the last crossing (`signoff sim` of the hold bench, this session). The memory run
at ss_cold lost its charge figure to a fault of the bench's own script, mended since. These
three runs have not been repeated, so the crossings stay listed in signoff/pending.

**Soak** (`make soak`, ss_cold, 5 mismatch samples). The run of this session started on the
strobed decision path with a clock delay of twelve kit delay gates, and was stopped when that
delay was replaced by the present one, because the gates tripled the CPU time of the whole
converter. Before it was stopped, sample 5 stopped with timestep too small at 0.75 ms, at a
falling clock edge in the calibration. The soak has therefore not run on the present design,
and it stays listed in signoff/pending. Its last complete run, on the old latch and from an
operating point that fell back to a transient one, missed with 2.13 and 2.16 LSB in samples 3
and 5, from conversions made while tap 4 still stood 19 mV low.

**Offset drift, calibration noise, misuse and model linearity** ran on the old decision latch
in the sessions before and have not been repeated on the strobed decision path. Their last
figures: with a 0 C trim kept at 70 C the residual exceeded 1.9 mV in 9 of 30 samples (up to
6.53 mV), which is why the controller recalibrates in place of every 1024th conversion, and
recalibrating at 70 C left 0.03 to 0.66 mV; with seeded comparator and kT/C noise, 27 of 30
calibrations finished with residuals of 0.34 to 1.03 mV and 3 were cut by the run limit;
out-of-range inputs, a clock stopped for 2 ms and a reset in mid-conversion all recovered at
tt and ff_hot; and the model's DNL was at most 0.182 LSB over all 256 codes in the 81 of 90
samples that gave parameters. The calibration noise and model linearity runs stay listed in
signoff/pending.

## Use

Two commands do all of the set-up and checking:

```
make sim     # whole ADC at the typical corner: prints the ten codes, their errors, cal_cycles and the power figures
make test    # builds the controller and the core's layout, runs the unit and logic testbenches, then signoff run on every configuration
```

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog, KLayout, OpenROAD with
OpenROAD-flow-scripts (`FLOW_HOME`), Yosys, Python 3, GNU make, the IHP SG13G2 kit under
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
| `make offset-drift` | trim found at 0 C, kept at 70 C, then found again, 30 samples |
| `make calibration-noise` | the calibration with seeded comparator and kT/C noise, 30 seeds at tt |
| `make model-linearity` | DNL, INL and offsets before and after trim from the model, 30 samples at each corner |
| `make figures` | the datasheet's plots, from the last model-linearity and sign-off runs |

## Documents

- Datasheet (doc/): the reference manual for integration.
- Design review (doc/): the review of the plan, its failing cases and what covers each.
- Design failures (doc/): the design failures met so far, with cause and fix.
