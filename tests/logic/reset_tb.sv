// Reset test of the synthesised logic
`timescale 1ps / 1ps

module reset_tb;
  localparam int LANES = 16;
  localparam int PHASE_BITS = gorva_pkg::PHASE_BITS;
  localparam int OUTPUT_BITS = 36 + PHASE_BITS + LANES * 161;

  logic                   ck_2g = 1'b0;
  logic                   rst_n = 1'b0;
  logic [LANES-1:0]       rck0 = '0;
  logic [LANES*12-1:0]    rx_bits = '0;
  logic                   s_apb_psel = 1'b0;
  logic                   s_apb_penable = 1'b0;
  logic                   s_apb_pwrite = 1'b0;
  logic [11:0]            s_apb_paddr = '0;
  logic [31:0]            s_apb_pwdata = '0;

  wire                    word_clk;
  wire [31:0]             s_apb_prdata;
  wire                    s_apb_pready;
  wire                    s_apb_pslverr;
  wire [LANES*4-1:0]      msb_nibble;
  wire [LANES*4-1:0]      msb_post_nibble;
  wire [LANES*4-1:0]      lsb_nibble;
  wire [LANES*4-1:0]      lsb_post_nibble;
  wire [LANES*4-1:0]      post_tap;
  wire [LANES*8-1:0]      level_trim;
  wire [LANES*27-1:0]     threshold;
  wire [LANES*36-1:0]     slicer_trim;
  wire [LANES*24-1:0]     slicer_trim_b;
  wire [LANES*18-1:0]     slicer_unit;
  wire [LANES*18-1:0]     slicer_unit_b;
  wire [LANES*6-1:0]      slicer_cal;
  wire [PHASE_BITS-1:0]   rx_phase;
  wire                    rx_phase_rst;
  wire [LANES*4-1:0]      rx_duty;

  gorva_logic dut (
    .ck_2g(ck_2g), .rst_n(rst_n), .word_clk(word_clk),
    .s_apb_psel(s_apb_psel), .s_apb_penable(s_apb_penable), .s_apb_pwrite(s_apb_pwrite),
    .s_apb_paddr(s_apb_paddr), .s_apb_pwdata(s_apb_pwdata), .s_apb_prdata(s_apb_prdata),
    .s_apb_pready(s_apb_pready), .s_apb_pslverr(s_apb_pslverr),
    .msb_nibble(msb_nibble), .msb_post_nibble(msb_post_nibble),
    .lsb_nibble(lsb_nibble), .lsb_post_nibble(lsb_post_nibble),
    .post_tap(post_tap), .level_trim(level_trim),
    .rck0(rck0), .rx_bits(rx_bits),
    .threshold(threshold), .slicer_trim(slicer_trim), .slicer_trim_b(slicer_trim_b),
    .slicer_unit(slicer_unit), .slicer_unit_b(slicer_unit_b), .slicer_cal(slicer_cal),
    .rx_phase(rx_phase), .rx_phase_rst(rx_phase_rst), .rx_duty(rx_duty)
  );

  // collect every output bit in one vector
  wire [OUTPUT_BITS-1:0] outputs = {
    word_clk, s_apb_prdata, s_apb_pready, s_apb_pslverr,
    msb_nibble, msb_post_nibble, lsb_nibble, lsb_post_nibble, post_tap, level_trim,
    threshold, slicer_trim, slicer_trim_b, slicer_unit, slicer_unit_b, slicer_cal,
    rx_phase, rx_phase_rst, rx_duty
  };

  // run the 2 GHz clocks, the receive clocks a little after ck_2g
  always #250 ck_2g = ~ck_2g;
  initial begin
    #90;
    forever #250 rck0 = ~rck0;
  end

  // mark every bit that is ever unknown after reset
  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  logic                   watching = 1'b0;
  integer                 reset_count;
  integer                 unknowns;
  integer                 word_edges = 0;

  integer                 phase_reset_edges = -1;

  always @(posedge word_clk) word_edges++;

  // note when the interpolator reset first falls
  always @(negedge rx_phase_rst)
    if (phase_reset_edges < 0) phase_reset_edges = word_edges;

  always @(negedge ck_2g)
    if (watching)
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;

  initial begin
    $display("reset_tb: holding reset for 20 ns, %0d output bits", OUTPUT_BITS);
    #20000;
    reset_count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_seen[i] = 1'b1;
        reset_count++;
      end
    $display("reset_tb: %0d output bits unknown while reset is held", reset_count);
    $display("reset_tb: rx_phase_rst is %b while reset is held", rx_phase_rst);

    @(negedge ck_2g) rst_n = 1'b1;
    $display("reset_tb: reset released, running 400 ns with idle inputs");
    watching = 1'b1;
    #400000;
    watching = 1'b0;

    unknowns = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown_seen[i]) unknowns++;
    $display("reset_tb: %0d word clock edges seen", word_edges);
    $display("reset_tb: rx_phase_rst fell after %0d word clock edges and is %b", phase_reset_edges, rx_phase_rst);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
