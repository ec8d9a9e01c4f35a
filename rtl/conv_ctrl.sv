// Coarse SAR conversion control.
//
// While clk is low the SAR tracks with the trial code 8 on its capacitor DAC. From the rising
// edge the comparator is clocked by cclk, which drops on every ready pulse and rises again once
// the comparator has reset. Seven step flags, set one by one on alternate edges of rdy, move the
// trial from bit 3 to bit 0 and open each bit's result latch only between the falling edge of rdy
// that follows the previous decision and the rising edge that follows its own. A result only
// changes when its bit is decided again in the next conversion, so the unit data d and the code
// k, which follows the result while clk is low, hold through the whole low phase.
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
  logic [7:1]  step;
  logic [7:1]  step_n;
  logic [3:0]  enable;
  logic [3:0]  result;
  logic [3:0]  result_n;
  logic [3:0]  k_n;
  logic        bs_off;
  logic        bs_on;
  logic [3:0]  row_n;
  logic [2:0]  low_n;
  logic        borrow;

  // Procedural on purpose: simulation then sees a reset edge at time zero, even when rst_n or
  // clk starts low without one
  always_comb begin
    clear_n = clk & rst_n;
    open    = ~clear_n;
  end

  assign cclk = ~(open | rdy | step[7]);

  // Step flags
  // Odd steps are set by rdy high, even steps by rdy low, each only after the step before it, so
  // one ready pulse moves the flags on by exactly two. Step 1, 3, 5 and 7 move the trial to bit
  // 2, 1, 0 and done. All are cleared while clk is low.
  sg13g2_nor2_1 step_qn1 (.Y(step_n[1]), .A(rdy),        .B(step[1]));
  sg13g2_nor2_1 step_q1  (.Y(step[1]),   .A(step_n[1]), .B(open));

  for (genvar s = 2; s <= 7; s++) begin : steps
    if (s % 2) begin : rising
      sg13g2_a21oi_1 step_qn (.Y(step_n[s]), .A1(rdy), .A2(step[s - 1]), .B1(step[s]));
      sg13g2_nor2_1  step_q  (.Y(step[s]),   .A(step_n[s]), .B(open));
    end else begin : falling
      sg13g2_o21ai_1 step_q  (.Y(step[s]),   .A1(rdy), .A2(step_n[s - 1]), .B1(step_n[s]));
      sg13g2_nand2_1 step_qn (.Y(step_n[s]), .A(step[s]), .B(clear_n));
    end
  end

  // Result latch windows
  // Bit 3 is open from the clear to the first ready pulse. The others open only once rdy has
  // fallen, so the comparator outputs of the previous decision, still high while rdy rises,
  // never reach them.
  assign enable[3] = step_n[1];

  for (genvar i = 0; i < 3; i++) begin : windows
    sg13g2_nor2_1 window (.Y(enable[i]), .A(step_n[6 - 2 * i]), .B(step[7 - 2 * i]));
  end

  // Result latches
  // outp sets and outn clears the bit whose window is open. Both are low while the comparator
  // resets. The gates are kit cells placed by hand so that synthesis keeps the loops as drawn.
  sg13g2_a22oi_1 result_q3  (.Y(result[3]), .A1(enable[3]), .A2(outn), .B1(result_n[3]),
                             .B2(rst_n));
  sg13g2_a21oi_1 result_qn3 (.Y(result_n[3]), .A1(enable[3]), .A2(outp), .B1(result[3]));

  for (genvar i = 0; i < 3; i++) begin : low_bits
    sg13g2_a21oi_1 result_q  (.Y(result[i]), .A1(enable[i]), .A2(outn), .B1(result_n[i]));
    sg13g2_a22oi_1 result_qn (.Y(result_n[i]), .A1(enable[i]), .A2(outp), .B1(result[i]),
                              .B2(rst_n));
  end

  // DAC code: decided bits, the bit on trial, zeros below
  sg13g2_nand2_2 code_b3 (.Y(b[3]), .A(step[1]), .B(result_n[3]));

  for (genvar i = 0; i < 3; i++) begin : trial
    sg13g2_a21oi_2 code_b (.Y(b[i]), .A1(step[7 - 2 * i]), .A2(result_n[i]),
                           .B1(step_n[5 - 2 * i]));
  end

  // Coarse code, open while clk is low, from both result rails
  for (genvar i = 0; i < 4; i++) begin : code
    sg13g2_a21oi_1 code_q  (.Y(k[i]),   .A1(open), .A2(result_n[i]), .B1(k_n[i]));
    sg13g2_a21oi_1 code_qn (.Y(k_n[i]), .A1(open), .A2(result[i]),   .B1(k[i]));
  end

  // Unit decoder
  // L = result + 3 bs is split as 4 (result[3:2] + bs) + (result[1:0] - bs), so that every d
  // is one gate on a row and a column signal:
  //   d[4m + n] = row[m] | (row[m - 1] & low[n])      for n = 0 to 2
  //   d[4m + 3] = row[m + 1] | (row[m] & ~borrow)
  // with row[m] = result[3:2] + bs > m, low[n] = result[1:0] - bs > n and borrow when
  // result[1:0] - bs < 0. bs is ignored in reset, so that d = 0x000ff.
  sg13g2_nand2_1 bs_gate (.Y(bs_off), .A(bs), .B(rst_n));
  sg13g2_inv_1   bs_buf  (.Y(bs_on),  .A(bs_off));

  sg13g2_nor3_1  row0 (.Y(row_n[0]), .A(result[3]), .B(result[2]), .C(bs_on));
  sg13g2_a21oi_1 row1 (.Y(row_n[1]), .A1(result[2]), .A2(bs_on), .B1(result[3]));
  sg13g2_o21ai_1 row2 (.Y(row_n[2]), .A1(result[2]), .A2(bs_on), .B1(result[3]));
  sg13g2_nand3_1 row3 (.Y(row_n[3]), .A(result[3]), .B(result[2]), .C(bs_on));

  sg13g2_a21oi_1 low0   (.Y(low_n[0]), .A1(result[0]), .A2(bs_off), .B1(result[1]));
  sg13g2_o21ai_1 low1   (.Y(low_n[1]), .A1(result[0]), .A2(bs_off), .B1(result[1]));
  sg13g2_nand3_1 low2   (.Y(low_n[2]), .A(result[1]), .B(result[0]), .C(bs_off));
  sg13g2_nor3_1  borrow_gate (.Y(borrow), .A(result[1]), .B(result[0]), .C(bs_off));

  for (genvar m = 0; m < 5; m++) begin : rows
    for (genvar n = 0; n < 3; n++) begin : columns
      if (m == 0) begin : first
        sg13g2_nand2_1 unit (.Y(d[n]), .A(row_n[0]), .B(low_n[n]));
      end else if (m < 4) begin : middle
        sg13g2_o21ai_1 unit (.Y(d[4 * m + n]), .A1(row_n[m - 1]), .A2(low_n[n]), .B1(row_n[m]));
      end else if (n < 2) begin : last
        sg13g2_nor2_1 unit (.Y(d[16 + n]), .A(row_n[3]), .B(low_n[n]));
      end
    end

    if (m < 3) begin : carry
      sg13g2_o21ai_1 unit (.Y(d[4 * m + 3]), .A1(row_n[m]), .A2(borrow), .B1(row_n[m + 1]));
    end else if (m == 3) begin : top
      sg13g2_nor2_1 unit (.Y(d[15]), .A(row_n[3]), .B(borrow));
    end
  end

endmodule
