// Training test against a behavioural lane
`timescale 1ps / 1ps

module train_tb;
  localparam int LANES = 4;

  logic                       ck_2g = 1'b0;
  logic                       rst_n = 1'b0;
  logic [LANES-1:0]           rck0 = '0;
  logic [LANES-1:0][11:0]     rx_bits = '0;
  logic                       psel = 1'b0;
  logic                       penable = 1'b0;
  logic                       pwrite = 1'b0;
  logic [11:0]                paddr = '0;
  logic [31:0]                pwdata = '0;
  logic [31:0]                prdata;
  logic                       pready;
  logic                       pslverr;
  logic                       word_clk;
  logic [LANES-1:0][3:0]      msb_nibble;
  logic [LANES-1:0][3:0]      msb_post_nibble;
  logic [LANES-1:0][3:0]      lsb_nibble;
  logic [LANES-1:0][3:0]      lsb_post_nibble;
  logic [LANES-1:0][3:0]      post_tap;
  logic [LANES-1:0][7:0]      level_trim;
  logic [LANES-1:0][2:0][8:0] threshold;
  logic [LANES-1:0][5:0][5:0] slicer_trim;
  logic [LANES-1:0][5:0]      slicer_cal;
  logic [6:0]                 rx_phase;
  logic                       rx_phase_rst;

  gorva_logic #(.LANES(LANES)) dut (
    .ck_2g, .rst_n, .word_clk,
    .s_apb_psel(psel), .s_apb_penable(penable), .s_apb_pwrite(pwrite), .s_apb_paddr(paddr),
    .s_apb_pwdata(pwdata), .s_apb_prdata(prdata), .s_apb_pready(pready), .s_apb_pslverr(pslverr),
    .msb_nibble, .msb_post_nibble, .lsb_nibble, .lsb_post_nibble, .post_tap, .level_trim,
    .rck0, .rx_bits, .threshold, .slicer_trim, .slicer_cal, .rx_phase,
    .rx_phase_rst
  );

  // run the clocks
  always #250 ck_2g = ~ck_2g;
  initial begin
    #120;
    forever #250 rck0 = ~rck0;
  end

  // lane model settings
  real    slicer_offset [LANES][6];
  real    level_error [LANES][4];
  real    level_floor [LANES];
  real    level_gain [LANES];
  int     window_centre [LANES];
  int     symbol_delay = 6;
  int     failures = 0;
  int     passes = 0;
  logic             flip_one = 1'b0;

  // draw uniform noise of +-1 mV from a fixed seed
  int unsigned noise_state = 32'h1234_5678;
  function automatic real noise();
    noise_state = noise_state * 1664525 + 1013904223;
    return (real'(noise_state >> 8) / real'(1 << 24)) * 2.0 - 1.0;
  endfunction

  function automatic real level_volts(int lane, int level);
    int weight;
    int pull;
    real base;
    weight = int'(level_trim[lane][3:0]) - 8;
    pull   = int'(level_trim[lane][7:4]) - 8;
    base   = level_floor[lane] + level_gain[lane] * 350.0 * level / 3.0;
    case (level)
      1: return base + level_error[lane][1] + 1.2 * weight + 0.6 * pull;
      2: return base + level_error[lane][2] - 1.2 * weight + 0.6 * pull;
      3: return base + level_error[lane][3] + 0.3 * pull;
      default: return base;
    endcase
  endfunction

  function automatic real trim_step(real ref_mv);
    real clipped;
    clipped = (ref_mv > 350.0) ? 350.0 : (ref_mv < 0.0 ? 0.0 : ref_mv);
    return 4.2 - 2.8 * clipped / 350.0;
  endfunction

  function automatic bit phase_passes(int lane, int code);
    int distance;
    int other;
    distance = (code - window_centre[lane] + 128) % 128;
    if (distance > 64) distance = 128 - distance;
    other = (code - window_centre[lane] + 64 + 128) % 128;
    if (other > 64) other = 128 - other;
    return (distance <= 18) || (other <= 12);
  endfunction

  // keep the symbols sent, newest first
  int sent [LANES][64];

  always @(posedge ck_2g)
    for (int lane = 0; lane < LANES; lane++) begin
      for (int i = 63; i >= 4; i--) sent[lane][i] = sent[lane][i-4];
      for (int j = 0; j < 4; j++)
        sent[lane][3-j] = 2 * msb_nibble[lane][j] + lsb_nibble[lane][j];
    end

  // decide the four symbols of one rck0 period
  for (genvar lane = 0; lane < LANES; lane++) begin : g_model
    always @(posedge rck0[lane]) begin
      logic [11:0] bits;
      for (int j = 0; j < 4; j++) begin
        int  level;
        real input_mv;
        level    = sent[lane][symbol_delay + 3 - j];
        input_mv = level_volts(lane, level) + 0.5 * noise();
        if (!phase_passes(lane, int'(rx_phase)) || rx_phase_rst) input_mv += 200.0 * noise();
        for (int k = 0; k < 3; k++) begin
          int  slicer;
          real ref_mv;
          real trip;
          real sample;
          slicer = 2 * k + (j % 2);
          ref_mv = real'(threshold[lane][k]);
          trip   = ref_mv + slicer_offset[lane][slicer]
                   + (real'(slicer_trim[lane][slicer]) - 32.0) * trim_step(ref_mv);
          sample = slicer_cal[lane][slicer] ? ref_mv + 0.5 * noise() : input_mv;
          bits[4*k + j] = (sample > trip);
        end
      end
      if (lane == 0 && flip_one) begin
        bits[4]  = ~bits[4];
        flip_one = 1'b0;
      end
      rx_bits[lane] <= bits;
    end
  end

  // watch the interpolator reset against the phase code once it first falls
  int         phase_changes = 0;
  int         reset_pulses = 0;
  int         reset_misses = 0;
  int         reset_length = 0;
  bit         reset_seen_low = 1'b0;
  logic [6:0] phase_seen = '0;

  always @(posedge word_clk) begin
    #1;
    if (!rx_phase_rst) reset_seen_low = 1'b1;
    if (reset_seen_low) begin
      if (rx_phase != phase_seen) begin
        phase_changes++;
        if (!rx_phase_rst) reset_misses++;
      end
      if (rx_phase_rst) begin
        reset_length++;
      end else if (reset_length != 0) begin
        reset_pulses++;
        if (reset_length != 3) reset_misses++;
        reset_length = 0;
      end
    end
    phase_seen = rx_phase;
  end

  // APB access
  task automatic apb_write(input logic [11:0] address, input logic [31:0] data);
    @(posedge word_clk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge word_clk);
    penable <= 1'b1;
    do @(posedge word_clk); while (!pready);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [11:0] address, output logic [31:0] data);
    @(posedge word_clk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
    @(posedge word_clk);
    penable <= 1'b1;
    do @(posedge word_clk); while (!pready);
    data = prdata;
    psel <= 1'b0; penable <= 1'b0;
  endtask

  task automatic check(input bit condition, input string what);
    if (condition) begin
      $display("train_tb: pass  %s", what);
      passes++;
    end else begin
      $display("train_tb: FAIL  %s", what);
      failures++;
    end
  endtask

  // wait for the end of a training, limited in word cycles
  task automatic wait_done(input int limit, output logic [31:0] status);
    int cycles;
    cycles = 0;
    do begin
      repeat (256) @(posedge word_clk);
      cycles += 256;
      apb_read(12'h004, status);
    end while ((status[0] || !status[1]) && cycles < limit);
    $display("train_tb: status 0x%08x after %0d word cycles", status, cycles);
  endtask

  task automatic report_lanes();
    logic [31:0] value;
    for (int lane = 0; lane < LANES; lane++) begin
      logic [31:0] status, trim, low, high, prbs, th;
      apb_read(12'h100 + 12'(lane * 64) + 12'h04, status);
      apb_read(12'h100 + 12'(lane * 64) + 12'h08, trim);
      apb_read(12'h100 + 12'(lane * 64) + 12'h0c, th);
      apb_read(12'h100 + 12'(lane * 64) + 12'h18, low);
      apb_read(12'h100 + 12'(lane * 64) + 12'h1c, high);
      apb_read(12'h100 + 12'(lane * 64) + 12'h20, prbs);
      $display("train_tb: lane %0d status 0x%03x trim 0x%02x th %0d %0d %0d levels %0.2f %0.2f %0.2f %0.2f prbs 0x%08x",
               lane, status, trim[7:0], th[8:0], th[18:10], th[28:20],
               low[12:0] / 16.0, low[28:16] / 16.0, high[12:0] / 16.0, high[28:16] / 16.0, prbs);
    end
    apb_read(12'h01c, value);
    $display("train_tb: phase code %0d window start %0d length %0d", value[6:0], value[14:8], value[23:16]);
  endtask

  logic [31:0] status;
  logic [31:0] value;
  int          completed;

  initial begin
    // put lane 1 slicer 4 out of trim reach and give lane 3 a level error
    for (int lane = 0; lane < LANES; lane++) begin
      for (int s = 0; s < 6; s++) slicer_offset[lane][s] = 3.0 * (s - 2.5) + lane;
      for (int l = 0; l < 4; l++) level_error[lane][l] = 0.0;
      level_floor[lane] = 0.0;
      level_gain[lane]  = 1.0;
      window_centre[lane] = 124 - 2 * (lane % 3);
    end
    slicer_offset[1][4] = 70.0;
    slicer_offset[2][2] = 24.0;
    level_error[3][1]   = -6.0 + 3.0;
    level_error[3][2]   = 6.0 + 3.0;
    level_floor[2]      = 40.0;
    level_gain[2]       = 0.75;

    #2000 rst_n = 1'b1;
    repeat (8) @(posedge word_clk);

    // shorten the readings so the test runs quickly
    apb_write(12'h014, 32'd16);
    apb_write(12'h010, 32'd4);
    apb_write(12'h00c, 32'(2 ** LANES - 1));

    // PAM4 training
    $display("train_tb: PAM4 training");
    apb_write(12'h000, 32'd1);
    wait_done(400000, status);
    report_lanes();
    check(status[1] && !status[0], "PAM4 training ends");
    check(!status[8], "no step times out");
    apb_read(12'h030, value);
    check(value[15:0] == 16'h0002, "only lane 1 has a calibration failure");
    check(value[31:16] == 16'h0000, "every lane meets the level mismatch ratio");
    apb_read(12'h104 + 12'h40, value);
    check(value[5:0] == 6'b010000, "lane 1 flags slicer 4");
    apb_read(12'h108 + 12'hc0, value);
    check(value[7:0] != 8'h88 && value[3:0] > 4'd8, "lane 3 level trim moves the weight up");
    apb_read(12'h01c, value);
    check(value[6:0] == 7'd122 && value[14:8] == 7'd106 && value[23:16] == 8'd33,
          "phase centred at code 122 in the window 106 to 10, which wraps past 127");
    check(rx_phase == 7'd122, "rx_phase follows");
    apb_read(12'h120, value);
    check(value[31:16] == 16'd0, "lane 0 checks PRBS without error");

    // compare the levels read with the model, lane 2 with 24 mV of offset on its sweeping
    // slicer and its levels compressed to 40 to 302 mV
    begin
      real worst;
      worst = 0.0;
      for (int lane = 0; lane < LANES; lane++) begin
        logic [31:0] low, high;
        real read_mv [4];
        if (lane == 1) continue;
        apb_read(12'h118 + 12'(lane * 64), low);
        apb_read(12'h11c + 12'(lane * 64), high);
        read_mv[0] = low[12:0] / 16.0;
        read_mv[1] = low[28:16] / 16.0;
        read_mv[2] = high[12:0] / 16.0;
        read_mv[3] = high[28:16] / 16.0;
        for (int l = 0; l < 4; l++) begin
          real error;
          error = read_mv[l] - level_volts(lane, l);
          if (error < 0.0) error = -error;
          if (error > worst) worst = error;
        end
      end
      $display("train_tb: largest level reading error %0.2f mV", worst);
      check(worst <= 2.5, "levels read within 2.5 mV of the lane model");
    end
    completed = int'(status[31:16]);

    // go idle, which holds level 0 with the post tap off
    apb_write(12'h100, 32'd5);
    apb_write(12'h000, 32'd0);
    repeat (16) @(posedge word_clk);
    check(msb_nibble == '0 && lsb_nibble == '0 && post_tap == '0, "idle holds level 0 with the post tap off");

    // NRZ
    $display("train_tb: NRZ training");
    apb_write(12'h000, 32'd2);
    wait_done(400000, status);
    report_lanes();
    check(status[1] && int'(status[31:16]) == completed + 1, "NRZ training ends");
    check(post_tap[0] == 4'd5, "post tap back after idle");
    apb_read(12'h120, value);
    check(value[31:16] == 16'd0, "lane 0 checks NRZ PRBS without error");

    // go idle and train PAM4 again
    apb_write(12'h000, 32'd0);
    repeat (16) @(posedge word_clk);
    $display("train_tb: PAM4 training after idle");
    apb_write(12'h000, 32'd1);
    wait_done(400000, status);
    check(status[1] && int'(status[31:16]) == completed + 2, "PAM4 training ends after idle");

    // move the window and retrain while PRBS runs
    for (int lane = 0; lane < LANES; lane++) window_centre[lane] = 40;
    apb_write(12'h000, 32'd1 | (32'd1 << 5));
    wait_done(100000, status);
    apb_read(12'h01c, value);
    check(status[1] && value[6:0] == 7'd40, "phase retrain moves the code to 40");
    apb_write(12'h000, 32'd1 | (32'd1 << 6));
    repeat (300) @(posedge word_clk);
    apb_read(12'h120, value);
    check(value[15:0] == 16'd0, "running errors stay at zero after a clear");

    // flip one decision, which the checker counts three times
    @(posedge rck0[0]) flip_one = 1'b1;
    repeat (300) @(posedge word_clk);
    apb_read(12'h120, value);
    check(value[15:0] == 16'd3, "one flipped decision counts three errors");

    // write a post tap above 12
    apb_write(12'h100, 32'd15);
    apb_read(12'h100, value);
    repeat (4) @(posedge word_clk);
    check(value[3:0] == 4'd12 && post_tap[0] == 4'd12, "post tap write of 15 reads and drives 12");

    // time out step 1
    apb_write(12'h040, 32'd40);
    apb_write(12'h000, 32'd1 | (32'd1 << 4));
    wait_done(400000, status);
    apb_read(12'h008, value);
    check(status[1] && value[5:0] == 6'b000001, "step 1 times out and training goes on");

    check(phase_changes > 0 && reset_pulses == phase_changes && reset_misses == 0,
          $sformatf("rx_phase_rst pulses for 3 word cycles at each of %0d code changes (%0d pulses, %0d misses)",
                    phase_changes, reset_pulses, reset_misses));

    $display("train_tb: %0d passed, %0d failed", passes, failures);
    $finish;
  end

endmodule
