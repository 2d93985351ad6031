`timescale 1ns/1ps

module jurel_gauge_model #(
  parameter bit NOISELESS = 1'b0
) (
  input  logic        sample,
  input  logic [4:0]  plate_in,
  input  logic [4:0]  plate_a,
  input  logic [4:0]  plate_b,
  input  logic [4:0]  plate_z,
  input  logic [15:0] sel_a,
  input  logic [15:0] sel_b,
  input  logic        pc_a,
  input  logic        pc_b,
  input  logic        cmp_clk,
  input  logic [6:0]  trim,
  input  logic        trim_q,
  output logic        cmp
);

  localparam real     BOLTZMANN   = 1.380649e-23;
  localparam realtime LATCH_DELAY = 200.0;
  localparam int      PARAMETERS  = 43;

  // analog input, written by the testbench
  real vin = 0.0;

  real    vref;
  real    tap [17];
  real    cunit [16];
  real    ctop;
  real    creplica;
  real    vcm;
  real    offset;
  real    trim_unit;
  real    noise;
  real    temperature;
  real    droop;
  integer seed;

  bit noiseless = NOISELESS;
  bit loaded = 1'b0;
  int anomalies = 0;

  // held at the opening of the switches
  real     x_sampled = 0.0;
  real     xr_sampled = 0.0;
  real     plate_sampled [5];
  realtime opened = 0.0;

  // last decision
  real x_decided = 0.0;
  real xr_decided = 0.0;

  initial cmp = 1'bx;

  // parameter file

  string names [PARAMETERS];
  real   values [PARAMETERS];
  bit    given [PARAMETERS];

  function automatic void name_parameters();
    int index = 0;

    names[index++] = "vref";
    for (int k = 0; k < 17; k++) names[index++] = $sformatf("tap%0d", k);
    for (int unit = 0; unit < 16; unit++) names[index++] = $sformatf("cunit%0d", unit);
    names[index++] = "ctop";
    names[index++] = "creplica";
    names[index++] = "vcm";
    names[index++] = "offset";
    names[index++] = "trim_unit";
    names[index++] = "noise";
    names[index++] = "temperature";
    names[index++] = "droop";
    names[index++] = "seed";
  endfunction

  function automatic int lookup(input string name);
    foreach (names[i]) if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    return values[lookup(name)];
  endfunction

  // byte codes, because Icarus reads "\r" in a literal as a plain r
  function automatic bit is_blank(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // SI value without suffix, e.g. 5.15e-15
  function automatic bit is_number(input string text, input bit integral);
    int position = 0;
    int digits = 0;

    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (!integral && position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (!integral && position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  // words of a line up to its comment, counted from 0
  function automatic string word(input string line, input int wanted);
    int start = -1;
    int count = 0;

    for (int position = 0; position <= line.len(); position++) begin
      if (position == line.len() || line[position] == "#" || is_blank(line[position])) begin
        if (start >= 0) begin
          if (count == wanted) return line.substr(start, position - 1);
          count++;
        end
        start = -1;
        if (position < line.len() && line[position] == "#") break;
      end else if (start < 0) begin
        start = position;
      end
    end
    return "";
  endfunction

  function automatic int words(input string line);
    int count = 0;

    while (word(line, count) != "") count++;
    return count;
  endfunction

  task automatic load(input string file);
    int    descriptor;
    int    number = 0;
    int    index;
    string line;
    string name;
    string value;

    descriptor = $fopen(file, "r");
    if (descriptor == 0) $fatal(1, "model: cannot open parameter file %s", file);

    while ($fgets(line, descriptor) > 0) begin
      number++;
      if (words(line) == 0) continue;
      if (words(line) != 2)
        $fatal(1, "model: %s line %0d: expected a name and a value: %s", file, number, line);
      name  = word(line, 0);
      value = word(line, 1);
      index = lookup(name);
      if (index < 0) $fatal(1, "model: %s line %0d: unknown parameter %s", file, number, name);
      if (given[index]) $fatal(1, "model: %s line %0d: %s given twice", file, number, name);
      if (!is_number(value, name == "seed"))
        $fatal(1, "model: %s line %0d: %s has no valid value: %s", file, number, name, value);
      values[index] = value.atoreal();
      given[index] = 1'b1;
    end
    $fclose(descriptor);

    foreach (names[i]) if (!given[i]) $fatal(1, "model: %s gives no %s", file, names[i]);
  endtask

  task automatic take_parameters();
    vref = value_of("vref");
    for (int k = 0; k < 17; k++) tap[k] = value_of($sformatf("tap%0d", k));
    for (int unit = 0; unit < 16; unit++) cunit[unit] = value_of($sformatf("cunit%0d", unit));
    ctop        = value_of("ctop");
    creplica    = value_of("creplica");
    vcm         = value_of("vcm");
    offset      = value_of("offset");
    trim_unit   = value_of("trim_unit");
    noise       = value_of("noise");
    temperature = value_of("temperature");
    droop       = value_of("droop");
    seed        = $rtoi(value_of("seed"));

    if (vref <= 0.0) $fatal(1, "model: vref must be positive");
    for (int k = 0; k < 16; k++)
      if (tap[k + 1] <= tap[k]) $fatal(1, "model: tap%0d is not above tap%0d", k + 1, k);
    foreach (cunit[unit]) if (cunit[unit] <= 0.0) $fatal(1, "model: cunit%0d must be positive", unit);
    if (ctop < 0.0) $fatal(1, "model: ctop must not be negative");
    if (creplica <= 0.0) $fatal(1, "model: creplica must be positive");
    if (trim_unit <= 0.0) $fatal(1, "model: trim_unit must be positive");
    if (noise < 0.0) $fatal(1, "model: noise must not be negative");
    if (temperature < 0.0) $fatal(1, "model: temperature must not be negative");

    foreach (names[i])
      if (names[i] == "seed") $display("param %s = %0d", names[i], seed);
      else $display("param %s = %.9g", names[i], values[i]);
    $display("noiseless = %0d", noiseless);
  endtask

  initial begin
    string file;

    name_parameters();
    if (!$value$plusargs("params=%s", file)) $fatal(1, "model: no +params=FILE given");
    if ($test$plusargs("noiseless")) noiseless = 1'b1;
    load(file);
    take_parameters();
    sum_capacitances();
    loaded = 1'b1;
  end

  // noise

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  function automatic real ktc(input real capacitance);
    return noiseless ? 0.0 : $sqrt(BOLTZMANN * temperature / capacitance) * gaussian();
  endfunction

  // taps and buses

  function automatic void anomaly(input string what);
    if (anomalies < 10) $display("model: %s at %0t", what, $time);
    anomalies++;
  endfunction

  function automatic int selected(input logic [15:0] select);
    for (int k = 0; k < 16; k++) if (select[k]) return k;
    return -1;
  endfunction

  // Bus a carries T_k for sel_a[k] and bus b T_k+1 for sel_b[k]. The real functions return
  // once at their end, because vvp 13 crashed on a return from inside a branch of one.
  function automatic real bus_level(input logic precharge, input logic [15:0] select, input int above);
    real level = 0.0;

    if (precharge === 1'b1 && select === 16'd0) level = vin;
    else if (precharge === 1'b0 && $onehot(select) && !$isunknown(select))
      level = tap[selected(select) + above];
    else
      anomaly($sformatf("plate on a floating or shorted bus (precharge %b, select %h)", precharge, select));
    return level;
  endfunction

  // sub-dac

  // plate bit 4 drives units 0 to 7, bit 3 units 8 to 11, bit 2 units 12 and 13,
  // bit 1 unit 14, bit 0 the termination unit 15
  function automatic int group_of(input int unit);
    if (unit < 8) return 4;
    if (unit < 12) return 3;
    if (unit < 14) return 2;
    if (unit < 15) return 1;
    return 0;
  endfunction

  // The termination unit has no switch to bus b, so plate_b[0] reaches nothing.
  function automatic real plate_level(input int group);
    logic to_b = group != 0 && plate_b[group];
    real  level = 0.0;

    case ({plate_in[group], plate_a[group], to_b, plate_z[group]})
      4'b1000: level = vin;
      4'b0100: level = bus_level(pc_a, sel_a, 0);
      4'b0010: level = bus_level(pc_b, sel_b, 1);
      4'b0001: level = 0.0;
      default: anomaly($sformatf("plate %0d driven by in %b a %b b %b z %b", group, plate_in[group],
                                 plate_a[group], to_b, plate_z[group]));
    endcase
    return level;
  endfunction

  // each plate group and the whole of x, summed once from the units
  real group_capacitance [5];
  real x_capacitance;

  function automatic void sum_capacitances();
    foreach (group_capacitance[group]) group_capacitance[group] = 0.0;
    foreach (cunit[unit]) group_capacitance[group_of(unit)] += cunit[unit];
    x_capacitance = ctop;
    foreach (cunit[unit]) x_capacitance += cunit[unit];
  endfunction

  // charge on x is conserved from the opening of the switches
  function automatic real x_level();
    real charge = 0.0;

    for (int group = 0; group < 5; group++)
      charge += group_capacitance[group] * (plate_level(group) - plate_sampled[group]);
    return x_sampled + charge / x_capacitance + droop * ($realtime - opened) * 1.0e-9;
  endfunction

  // gain from dac minus vin to x - xr
  function automatic real dac_gain();
    return (x_capacitance - ctop) / x_capacitance;
  endfunction

  // sampling switches

  always @(negedge sample) if (loaded && sample === 1'b0) begin
    opened = $realtime;
    for (int group = 0; group < 5; group++) plate_sampled[group] = plate_level(group);
    x_sampled  = vcm + ktc(x_capacitance);
    xr_sampled = vcm + ktc(creplica);
  end

  // comparator

  // legs on the q side in unit legs, which lower the threshold
  function automatic real legs_on_q(input logic [6:0] bits, input logic quarter);
    real weight = quarter ? 0.25 : 0.0;

    for (int leg = 0; leg < 7; leg++) if (bits[leg]) weight += leg == 0 ? 0.5 : real'(1 << (leg - 1));
    return weight;
  endfunction

  // threshold of x - xr, offset at code 1000000 with the quarter leg on p
  function automatic real threshold(input logic [6:0] bits, input logic quarter);
    return offset - trim_unit * (legs_on_q(bits, quarter) - legs_on_q(7'b1000000, 1'b0));
  endfunction

  always @(posedge cmp_clk) if (loaded && cmp_clk === 1'b1) begin
    real difference;
    bit  decision;

    if ($isunknown(trim) || $isunknown(trim_q) || $isunknown(sample))
      anomaly("decision with an unknown trim or sample");
    if (sample !== 1'b0) begin
      x_decided  = vcm;
      xr_decided = vcm;
    end else begin
      x_decided  = x_level();
      xr_decided = xr_sampled;
    end

    difference = x_decided - xr_decided;
    if (!noiseless) difference += noise * gaussian();
    decision = difference > threshold(trim, trim_q);

    // the decision latch holds cmp until the next decision
    cmp <= #LATCH_DELAY decision;
  end

endmodule
