// Coarse SAR conversion control.
//
// While clk is low the SAR tracks with the trial code 8 on its capacitor DAC. From the rising
// edge the comparator is clocked by cclk, which drops on every ready pulse and rises again once
// the comparator has reset, while a three-bit Johnson counter on the ready pulses moves the trial
// from bit 3 to bit 0. Each decision sets or clears that bit's result latch straight from the
// comparator's two outputs, and a result only changes when its bit is decided again in the next
// conversion, so the unit data d and the code k, which follows the result while clk is low, hold
// through the whole low phase.
module conv_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bs,
  input  logic        outp,
  input  logic        outn,
  input  logic        rdy,
  output logic        cclk,
  output logic [3:0]  b,
  output logic [3:0]  k,
  output logic [17:0] d
);

  logic        clear_n;
  logic        open;
  logic [2:0]  step;
  logic [3:0]  trial;
  logic        done;
  logic [3:0]  set_n;
  logic [3:0]  reset_n;
  logic [3:0]  result;
  logic [3:0]  result_n;
  logic [3:0]  k_n;
  logic [17:0] above;
  logic        bs_on;

  // Procedural on purpose: simulation then sees a reset edge at time zero, even when rst_n or
  // clk starts low without one
  always_comb begin
    clear_n = clk & rst_n;
    open    = ~clear_n;
  end

  // Trial pointer: 000, 100, 110 and 111 test bits 3 to 0, 011 is done
  always_ff @(posedge rdy or negedge clear_n)
    if (!clear_n)
      step <= 3'b000;
    else
      step <= {~step[0], step[2:1]};

  always_comb begin
    trial[3] = ~step[2] & ~step[1];
    trial[2] =  step[2] & ~step[1];
    trial[1] =  step[1] & ~step[0];
    trial[0] =  step[2] &  step[0];
    done     = ~step[2] &  step[1];
  end

  assign cclk = clear_n & ~rdy & ~done;

  // Result latches
  // outp sets and outn clears the bit on trial. Both are low while the comparator resets, so
  // the latches hold however the ready pulse, the pointer and the clear overlap. Their gates are
  // kit cells placed by hand so that synthesis keeps the loops as drawn.
  assign set_n   = ~(trial & {4{outp}});
  assign reset_n = ~(trial & {4{outn}});

  sg13g2_nand3_1 result_q3  (.Y(result[3]),   .A(set_n[3]),   .B(result_n[3]), .C(rst_n));
  sg13g2_nand2_1 result_qn3 (.Y(result_n[3]), .A(reset_n[3]), .B(result[3]));

  for (genvar i = 0; i < 3; i++) begin : low_bits
    sg13g2_nand2_1 result_q  (.Y(result[i]),   .A(set_n[i]),   .B(result_n[i]));
    sg13g2_nand3_1 result_qn (.Y(result_n[i]), .A(reset_n[i]), .B(result[i]), .C(rst_n));
  end

  // DAC code: decided bits, the bit on trial, zeros below
  always_comb begin
    b[3] = trial[3] | result[3];
    b[2] = trial[2] | (step[1] & result[2]);
    b[1] = trial[1] | (step[0] & result[1]);
    b[0] = trial[0] | (done & result[0]);
  end

  // Coarse code, open while clk is low, from both result rails
  for (genvar i = 0; i < 4; i++) begin : code
    sg13g2_a21oi_1 code_q  (.Y(k[i]),   .A1(open), .A2(result_n[i]), .B1(k_n[i]));
    sg13g2_a21oi_1 code_qn (.Y(k_n[i]), .A1(open), .A2(result[i]),   .B1(k[i]));
  end

  // Unit decoder: L = k + 3 bs ones from bit 0, on a thermometer of the result built up from
  // bit 0 (above[j] = result > j)
  assign bs_on = bs & rst_n;

  always_comb begin
    above = '0;
    above[0] = result[0];
    for (int m = 1; m < 4; m++)
      for (int j = (1 << m) - 1; j >= 0; j--) begin
        above[j + (1 << m)] = result[m] & above[j];
        above[j] = result[m] | above[j];
      end

    for (int i = 0; i < 18; i++)
      d[i] = above[i] | (bs_on & (i < 3 || above[i - 3]));
  end

endmodule
