`timescale 1ns/1ps

module tb_model_linearity;

  localparam realtime PERIOD = 62500.0;
  localparam real     RESOLUTION_LSB = 1.0e-3;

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

  jurel_gauge_model #(.NOISELESS(1'b1)) model (
    .sample(sample), .plate_in(plate_in), .plate_a(plate_a), .plate_b(plate_b),
    .plate_z(plate_z), .sel_a(sel_a), .sel_b(sel_b), .pc_a(pc_a), .pc_b(pc_b),
    .cmp_clk(cmp_clk), .trim(trim), .trim_q(trim_q), .cmp(cmp)
  );

  int conversions = 0;

  // call in cycle 0 of a conversion, returns in cycle 0 of the next
  task automatic convert(input real level, output int code);
    model.vin = level;
    @(posedge done);
    #1;
    code = dout;
    conversions++;
  endtask

  // lowest input that reads code or above
  task automatic transition(input int code, input real lsb, output real level);
    real low  = (code - 2) * lsb;
    real high = (code + 2) * lsb;
    real middle;
    int  read;

    convert(low, read);
    while (read >= code) begin
      low -= 4.0 * lsb;
      if (low < -0.1 * model.vref) $fatal(1, "code %0d: no input below the transition", code);
      convert(low, read);
    end
    convert(high, read);
    while (read < code) begin
      high += 4.0 * lsb;
      if (high > 1.1 * model.vref) $fatal(1, "code %0d: no input above the transition", code);
      convert(high, read);
    end

    while (high - low > RESOLUTION_LSB * lsb) begin
      middle = 0.5 * (low + high);
      convert(middle, read);
      if (read >= code) high = middle;
      else low = middle;
    end
    level = 0.5 * (low + high);
  endtask

  initial begin
    real lsb;
    real level;

    wait (model.loaded);
    lsb = model.vref / 256.0;

    #(1.6 * PERIOD);
    rst_n = 1'b1;
    @(posedge cal_done);

    $display("vref = %.9g", model.vref);
    $display("resolution_lsb = %g", RESOLUTION_LSB);
    for (int code = 1; code < 256; code++) begin
      transition(code, lsb, level);
      $display("transition %0d = %.9g", code, level);
    end
    $display("transitions = 255");
    $display("conversions = %0d", conversions);
    $display("anomalies = %0d", model.anomalies);
    $finish_and_return(model.anomalies != 0);
  end

endmodule
