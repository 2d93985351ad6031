# Jurel-Gauge

Jurel-Gauge is an always-on 8-bit, 1 kS/s successive-approximation ADC for power-management
chips on IHP SG13G2. It digitizes scaled rail and battery voltages for brown-out and wake
decisions, trims its comparator offset after every reset, and draws well under 100 nW with
the reference current. Every block is drawn as transistors, the comparator core is laid out
and simulated extracted in the whole converter, the controller is synthesizable
SystemVerilog that runs in ngspice through d_cosim and through the kit's OpenROAD flow, and a
real-number model takes its parameters from block runs at each corner.

The DAC is a stack of 16 diode-connected sg13_lv pmos devices across the 1.0 V reference,
each in its own n-well tied to its source. Equal current forces equal drops, so the 17 taps
divide VREF into 16 segments. A tap multiplexer selects the segment for the four MSBs, and a
binary cap_cmim sub-DAC, whose bottom plates switch between the two ends of that segment,
interpolates the four LSBs. The comparator is a StrongARM with a thick-oxide input pair, a
seven-bit current trim and a quarter centring leg, compared against a replica hold node XR
that is sampled on the same edge as X. Its outputs each drive one kit inverter, a weak pmos
restores the winning output to VDDA, and the inverters set a NAND2 latch.

```
            VREF (1.0 V, at most 200 Ohm)
              |
        +-----------+   T1..T15   +---------+  A, B  +---------+
        | tap_stack |------------>| tap_mux |------->| sub_dac |--- X ---+
        | 16 pmos   |             | 2 x 16:1|        | 8 4 2 1 |         |   +-----------------+
        +-----------+             +---------+        | + term  |         +-->|                 |
              |                        ^ VIN         +---------+             | comparator_core |--> INV, restore, NAND2 --> CMP
             VSS                       |                  ^ VIN              |  trim 7 + 1/4   |
                                       |                  |          +-->|   (drawn)       |
  VIN (100 kOhm max) ------------------+------------------+          |   +-----------------+
                                                                     |          ^ VBP
                          +---------------+ X, XR to VCM             |   +-----------+
                          | sample_switch |------------------- XR ---+   | bias_cell |
                          | booster, VCM  |                              +-----------+
                          +---------------+
  CLK, RST_N --> sar_controller (SystemVerilog, VDDD) --> kit buffers --> switches, trim
                       ^ CMP                            DOUT[7:0], DONE, CAL_DONE
```

The datasheet (doc/) gives the ports, timing, calibration, every characteristic at every
corner with the run that made it, the offset of every mismatch sample, the model's
parameters, and the limits of use.

## Results

RESULTS

## Runs outside CI

LONG_RUNS

## Use

Two commands do all of the set-up and checking:

```
make sim     # whole ADC at the typical corner: prints the five codes, their errors, cal_cycles and power_nw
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
