// Coarse SAR conversion control.
//
// While clk is low the SAR tracks with the trial code 8 on its capacitor DAC. From the rising
// edge the comparator is clocked by cclk, which drops on every ready pulse and rises again once
// the comparator has reset, and each ready edge keeps or clears the bit on trial and sets the
// next one, four times. The unit data d follow the code b and the fine bit bs, and the falling
// edge of clk registers the code on k while the unit flip-flops outside load d.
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

  logic       reset_n;
  logic       clear_n;
  logic [3:0] step;
  logic       bs_on;

  // Procedural on purpose: simulation then sees a reset edge at time zero, even when rst_n or
  // clk starts low without one
  always_comb begin
    reset_n = rst_n;
    clear_n = clk & rst_n;
  end

  // Successive approximation, one-hot trial pointer
  always_ff @(posedge rdy or negedge clear_n)
    if (!clear_n) begin
      step <= 4'b1000;
      b    <= 4'b1000;
    end else begin
      step <= step >> 1;
      b    <= (b & ~step) | ({4{outp}} & step) | (step >> 1);
    end

  // Comparator clock stops after the last bit
  assign cclk = clear_n & ~rdy & (|step);

  // Coarse code for the next period
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)
      k <= 4'd8;
    else
      k <= b;

  // Unit decoder: L = b + 3 bs ones from bit 0
  assign bs_on = bs & reset_n;

  always_comb
    for (int i = 0; i < 18; i++)
      d[i] = (i < b) | (bs_on & (i < b + 3));

endmodule
