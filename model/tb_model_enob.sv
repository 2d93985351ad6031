`timescale 1ns/1ps

module tb_model_enob;

  localparam realtime PERIOD = 62500.0;
  localparam real     PI = 3.14159265358979;

  logic clk = 1'b0;
  always #31250 clk = ~clk;

  logic        rst_n = 1'b0;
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

  sar_controller controller (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .sample(sample),
    .plate_in(plate_in), .plate_a(plate_a), .plate_b(plate_b), .plate_z(plate_z),
    .sel_a(sel_a), .sel_b(sel_b), .pc_a(pc_a), .pc_b(pc_b), .cmp_clk(cmp_clk),
    .trim(trim), .trim_q(trim_q), .dout(dout), .done(done), .cal_done(cal_done)
  );

  jurel_gauge_model model (
    .sample(sample), .plate_in(plate_in), .plate_a(plate_a), .plate_b(plate_b),
    .plate_z(plate_z), .sel_a(sel_a), .sel_b(sel_b), .pc_a(pc_a), .pc_b(pc_b),
    .cmp_clk(cmp_clk), .trim(trim), .trim_q(trim_q), .cmp(cmp)
  );

  // 1023 cycles in 2048 conversions at 1 kS/s
  int  conversions = 2048;
  real frequency = 1023.0 / 2.048;
  real amplitude;
  real middle;
  bit  running = 1'b0;

  // Each level is set half a cycle ahead for the next rising edge, so the switches open on
  // the sine at that edge whenever it comes, recalibration gaps included.
  always @(negedge clk) if (running)
    model.vin = middle + amplitude * $sin(2.0 * PI * frequency * ($realtime + 0.5 * PERIOD) * 1.0e-9);

  initial begin
    wait (model.loaded);
    void'($value$plusargs("conversions=%d", conversions));
    void'($value$plusargs("sine_hz=%f", frequency));
    middle    = 0.5 * model.vref;
    amplitude = 0.49 * model.vref;
    if (conversions < 64) $fatal(1, "+conversions=%0d is too short a record", conversions);

    $display("sine_hz = %.12g", frequency);
    $display("sine_amplitude_v = %.9g", amplitude);
    $display("sine_offset_v = %.9g", middle);
    running = 1'b1;

    #(1.6 * PERIOD);
    rst_n = 1'b1;
    @(posedge cal_done);

    // the switches of this conversion opened at model.opened
    for (int index = 1; index <= conversions; index++) begin
      @(posedge done);
      #1;
      $display("sample %0d %.12g %0d", index, model.opened * 1.0e-9, dout);
    end

    $display("samples = %0d", conversions);
    $display("anomalies = %0d", model.anomalies);
    $finish_and_return(model.anomalies != 0);
  end

endmodule
