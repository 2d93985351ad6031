`timescale 1ns/1ps

module tb_sar_controller_model;

  localparam realtime PERIOD = 62500.0;
  localparam int      RECAL_CONVERSIONS = 1024;
  localparam int      CAL_EDGES = 61;
  localparam int      RECAL_CYCLES = 60;
  localparam int      CAL_LIMIT = 64;

  logic clk = 1'b0;
  always #31250 clk = ~clk;

  logic        rst_n = 1'b1;
  logic        cmp;
  logic        sample;
  logic [4:0]  plate_in, plate_a, plate_b, plate_z;
  logic [15:0] sel_a, sel_b;
  logic        pc_a, pc_b;
  logic        cmp_clk;
  logic [6:0]  trim;
  logic        trim_q;
  logic [7:0]  dout;
  logic        done, cal_done;

  // default RECAL_CONVERSIONS, the value that ships
  sar_controller controller (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .sample(sample),
    .plate_in(plate_in), .plate_a(plate_a), .plate_b(plate_b), .plate_z(plate_z),
    .sel_a(sel_a), .sel_b(sel_b), .pc_a(pc_a), .pc_b(pc_b), .cmp_clk(cmp_clk),
    .trim(trim), .trim_q(trim_q), .dout(dout), .done(done), .cal_done(cal_done)
  );

  jurel_gauge_model #(.NOISELESS(1'b1)) model (
    .sample(sample), .plate_in(plate_in), .plate_a(plate_a), .plate_b(plate_b),
    .plate_z(plate_z), .sel_a(sel_a), .sel_b(sel_b), .pc_a(pc_a), .pc_b(pc_b),
    .cmp_clk(cmp_clk), .trim(trim), .trim_q(trim_q), .cmp(cmp)
  );

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // reference search over the model's own taps, units and threshold

  // time from the opening of the switches to the comparator edge of each bit, in cycles
  function automatic real decision_cycles(input int position);
    return position >= 4 ? 2.5 + 2.0 * (7 - position) : 10.5 + (3 - position);
  endfunction

  function automatic real dac_level(input int code);
    int  segment = code >> 4;
    real on_b = 0.0;

    for (int group = 1; group < 5; group++) if (code[group - 1]) on_b += model.group_capacitance[group];
    return model.tap[segment] + on_b / (model.x_capacitance - model.ctop) *
           (model.tap[segment + 1] - model.tap[segment]);
  endfunction

  // trim of the last decision
  logic [6:0] decided_trim;
  logic       decided_trim_q;

  always @(posedge cmp_clk) begin
    decided_trim   = trim;
    decided_trim_q = trim_q;
  end

  // The bit is kept while g (dac - vin) + droop t stays at or below the threshold. The trim
  // is the one the conversion used, because a recalibration resets it with the result.
  function automatic logic [7:0] expected_code(input real level);
    logic [7:0] code = 8'd0;
    logic [7:0] trial;
    real        drift;

    for (int position = 7; position >= 0; position--) begin
      trial = code | (8'd1 << position);
      drift = model.droop * decision_cycles(position) * PERIOD * 1.0e-9;
      if (model.dac_gain() * (dac_level(trial) - level) + drift <=
          model.threshold(decided_trim, decided_trim_q))
        code = trial;
    end
    return code;
  endfunction

  // the plates stay on vss, so x - xr is the droop of half a cycle
  function automatic real calibration_difference();
    return model.droop * 0.5 * PERIOD * 1.0e-9;
  endfunction

  function automatic logic [6:0] expected_trim();
    logic [6:0] bits = 7'd0;

    for (int leg = 6; leg >= 0; leg--) begin
      bits[leg] = 1'b1;
      if (calibration_difference() > model.threshold(bits, 1'b0)) bits[leg] = 1'b0;
    end
    return bits;
  endfunction

  // input shift of the ideal transitions by the residual threshold, read after calibration
  function automatic real transition_shift();
    return model.threshold(trim, trim_q) / model.dac_gain();
  endfunction

  function automatic real code_input(input int code, input real fraction, input real shift);
    return (code + fraction) * model.vref / 256.0 + shift;
  endfunction

  // calibration and recalibration monitor

  int      results = 0;
  int      recalibrations = 0;
  int      misplaced = 0;
  int      unknown = 0;
  realtime recal_started = 0.0;
  bit      recalibrating = 1'b0;
  bit      was_cal_done = 1'b0;

  always @(negedge rst_n) begin
    results       = 0;
    recalibrating = 1'b0;
    was_cal_done  = 1'b0;
  end

  always @(negedge clk) if (rst_n) begin
    if ($isunknown(done) || $isunknown(cal_done) || $isunknown(dout) || $isunknown(sample)) unknown++;
    if (done) results++;
    if (was_cal_done && !cal_done) begin
      check(done === 1'b1, "recalibration starts away from a result");
      check(results == RECAL_CONVERSIONS,
            $sformatf("recalibration after %0d results, expected %0d", results, RECAL_CONVERSIONS));
      recalibrations++;
      recalibrating = 1'b1;
    end else if (!cal_done && done) begin
      if (misplaced < 5) $display("result while calibrating at %0t", $time);
      misplaced++;
    end
    if (!was_cal_done && cal_done) results = 0;
    was_cal_done = cal_done;
  end

  always @(negedge cal_done) if (rst_n) recal_started = $realtime;

  always @(posedge cal_done) if (recalibrating) begin
    real cycles;

    cycles = ($realtime - recal_started) / PERIOD;
    #1;
    recalibrating = 1'b0;
    check(cycles == RECAL_CYCLES,
          $sformatf("recalibration took %.2f cycles, expected %0d", cycles, RECAL_CYCLES));
    check(trim === expected_trim() && trim_q === 1'b1,
          $sformatf("recalibrated trim %b q %b, expected %b q 1", trim, trim_q, expected_trim()));
  end

  // steps

  task automatic check_trim(input string what);
    real residual = model.threshold(trim, trim_q) - calibration_difference();

    check(trim === expected_trim() && trim_q === 1'b1,
          $sformatf("%s: trim %b q %b, expected %b q 1", what, trim, trim_q, expected_trim()));
    check(residual <= 0.25 * model.trim_unit + 1.0e-12 && residual >= -0.25 * model.trim_unit - 1.0e-12,
          $sformatf("%s: residual threshold %.3f mV", what, residual * 1.0e3));
  endtask

  // reset asserted now, released 2 cycles later between edges, then calibration
  task automatic restart(input real comparator_offset, input string what);
    realtime released;
    int      edges = 0;

    rst_n = 1'b0;
    #1;
    check(sample === 1'b1 && plate_z === 5'b11111 && plate_in === 5'd0 && plate_a === 5'd0 &&
          plate_b === 5'd0 && sel_a === 16'd0 && sel_b === 16'd0 && pc_a === 1'b0 && pc_b === 1'b0 &&
          cmp_clk === 1'b0 && trim === 7'b1000000 && trim_q === 1'b0 && dout === 8'd0 &&
          done === 1'b0 && cal_done === 1'b0, $sformatf("%s: outputs off their reset values", what));
    model.offset = comparator_offset;

    @(posedge clk);
    @(posedge clk);
    #(0.6 * PERIOD);
    rst_n = 1'b1;
    released = $realtime;

    while (cal_done !== 1'b1 && edges < 200) begin
      @(posedge clk);
      edges++;
      #1;
    end
    check(edges == CAL_EDGES,
          $sformatf("%s: calibration ends at edge %0d, expected %0d", what, edges, CAL_EDGES));
    check(($realtime - released) / PERIOD <= CAL_LIMIT,
          $sformatf("%s: calibration ends %.2f cycles after release", what, ($realtime - released) / PERIOD));
    check_trim(what);
  endtask

  // call in cycle 0 of a conversion or just after calibration, returns in cycle 0 of the next
  task automatic convert(input real level, output logic [7:0] code);
    model.vin = level;
    @(posedge done);
    #1;
    code = dout;
  endtask

  task automatic convert_check(input real level, input string what);
    logic [7:0] code;

    convert(level, code);
    check(code === expected_code(level),
          $sformatf("%s: vin %.6f V reads %0d, expected %0d", what, level, code, expected_code(level)));
  endtask

  // four inputs a code, an eighth of a code or more from its shifted ideal transitions
  task automatic ramp(input bit rising, input string what);
    int         seen [256];
    logic [7:0] code;
    logic [7:0] previous;
    int         unordered = 0;
    int         missing = 0;
    int         wrong = 0;
    real        level;
    real        shift = transition_shift();
    int         index;

    foreach (seen[c]) seen[c] = 0;
    for (int step = 0; step < 1024; step++) begin
      index = rising ? step : 1023 - step;
      level = code_input(index / 4, (index % 4 + 0.5) / 4.0, shift);
      convert(level, code);
      if (code !== expected_code(level)) begin
        if (wrong < 5)
          $display("%s: vin %.6f V reads %0d, expected %0d", what, level, code, expected_code(level));
        wrong++;
      end
      if (step > 0 && (rising ? code < previous : code > previous)) unordered++;
      if (!$isunknown(code)) seen[code]++;
      previous = code;
    end
    foreach (seen[c]) if (seen[c] == 0) missing++;
    check(wrong == 0, $sformatf("%s: %0d codes off the reference search", what, wrong));
    check(unordered == 0, $sformatf("%s: %0d steps against the ramp", what, unordered));
    check(missing == 0, $sformatf("%s: %0d missing codes", what, missing));
  endtask

  task automatic out_of_range();
    logic [7:0] code;
    real        outside [4] = '{-0.2, -0.01, 1.01, 1.3};
    real        in_range [4] = '{0.27, 0.73, 0.05, 0.95};

    foreach (outside[i]) begin
      convert(outside[i] * model.vref, code);
      check(code === (outside[i] < 0.0 ? 8'd0 : 8'd255),
            $sformatf("vin %.3f V reads %0d", outside[i] * model.vref, code));
      convert_check(in_range[i] * model.vref, $sformatf("after vin %.3f V", outside[i] * model.vref));
    end
  endtask

  real offsets [8] = '{-74.3e-3, -41.7e-3, -7.9e-3, -0.3e-3, 0.0, 1.1e-3, 23.6e-3, 76.9e-3};
  real levels [7] = '{0.05, 0.27, 0.50, 0.73, 0.95, 0.0, 1.0};
  int  restarts = 0;

  task automatic offset_sweep();
    foreach (offsets[i]) begin
      restart(offsets[i], $sformatf("offset %.1f mV", offsets[i] * 1.0e3));
      foreach (levels[j])
        convert_check(levels[j] * model.vref, $sformatf("offset %.1f mV", offsets[i] * 1.0e3));
    end
  endtask

  // reset in every cycle of a conversion, early and late in the cycle
  task automatic reset_in_conversion();
    string what;

    for (int cycle = 0; cycle < 16; cycle++)
      for (int late = 0; late < 2; late++) begin
        what = $sformatf("reset in conversion cycle %0d%s", cycle, late ? " late" : "");
        model.vin = 0.61 * model.vref;
        repeat (cycle) @(posedge clk);
        #((late ? 0.8 : 0.3) * PERIOD);
        restart(offsets[restarts++ % 8], what);
        convert_check(code_input(37 + 13 * cycle, 0.5, transition_shift()), what);
        convert_check(code_input(219 - 11 * cycle, 0.5, transition_shift()), what);
      end
  endtask

  // reset in every cycle of the calibration, counted in edges from its release
  task automatic reset_in_calibration();
    string what;

    for (int cycle = 0; cycle < CAL_EDGES; cycle++)
      for (int late = 0; late < 2; late++) begin
        what = $sformatf("reset in calibration cycle %0d%s", cycle, late ? " late" : "");
        @(posedge clk);
        #(0.2 * PERIOD);
        rst_n = 1'b0;
        #(0.4 * PERIOD);
        rst_n = 1'b1;
        if (cycle == 0) begin
          #((late ? 0.3 : 0.15) * PERIOD);
        end else begin
          repeat (cycle) @(posedge clk);
          #((late ? 0.75 : 0.25) * PERIOD);
        end
        check(cal_done === 1'b0, $sformatf("%s: cal_done high before the reset", what));
        restart(offsets[restarts++ % 8], what);
        convert_check(code_input(4 * cycle + 3, 0.5, transition_shift()), what);
      end
  endtask

  task automatic report(input int stuck);
    check(unknown == 0, $sformatf("%0d cycles with an unknown output after reset release", unknown));
    check(misplaced == 0, $sformatf("%0d results while calibrating", misplaced));
    check(model.anomalies == 0, $sformatf("%0d anomalies in the model", model.anomalies));
    failures += stuck;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish_and_return(failures != 0);
  endtask

  initial begin
    $timeformat(-6, 1, " us", 0);
    wait (model.loaded);

    restart(model.offset, "power-up");

    // two recalibration periods
    ramp(1'b1, "rising ramp");
    out_of_range();
    ramp(1'b0, "falling ramp");
    check(recalibrations == 2, $sformatf("%0d recalibrations in %0d results, expected 2",
                                          recalibrations, 2 * RECAL_CONVERSIONS + 8));

    offset_sweep();
    reset_in_conversion();
    reset_in_calibration();
    report(0);
  end

  // the scenarios end near 3.2 s
  initial begin
    #20.0e9;
    $display("FAIL watchdog: still running at %0t", $time);
    report(1);
  end

endmodule
