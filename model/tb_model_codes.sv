`timescale 1ns/1ps

module tb_model_codes;

  localparam realtime PERIOD = 62500.0;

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

  real inputs[$];

  // +vin=0.05,0.27,0.50
  task automatic read_inputs();
    string list;
    string text;
    int    start = 0;

    if (!$value$plusargs("vin=%s", list)) $fatal(1, "no +vin=LIST given");
    for (int position = 0; position <= list.len(); position++)
      if (position == list.len() || list[position] == ",") begin
        text = "";
        if (position > start) text = list.substr(start, position - 1);
        if (!model.is_number(text, 1'b0)) $fatal(1, "+vin: '%s' is not a number", text);
        inputs.push_back(text.atoreal());
        start = position + 1;
      end
  endtask

  initial begin
    realtime released;

    read_inputs();
    wait (model.loaded);

    // release between edges, as the adc bench does
    #(1.6 * PERIOD);
    rst_n = 1'b1;
    released = $realtime;
    @(posedge cal_done);
    $display("cal_cycles = %.3f", ($realtime - released) / PERIOD);
    $display("trim = %b", trim);
    $display("trim_q = %b", trim_q);
    $display("residual_offset_v = %.6g", model.threshold(trim, trim_q));

    foreach (inputs[i]) begin
      model.vin = inputs[i];
      @(posedge done);
      #1;
      $display("code %.6g = %0d", inputs[i], dout);
    end

    $display("anomalies = %0d", model.anomalies);
    $finish_and_return(model.anomalies != 0);
  end

endmodule
