// Receive lane

module gorva_rx_lane
  import gorva_pkg::*;
(
  input  logic              rst_n,

  // receive clock side
  input  logic              rck0,
  input  logic [11:0]       rx_bits,

  // word clock side, dwell and slicer held still during a reading
  input  logic              word_clk,
  input  logic              word_rst_n,
  input  logic              nrz,
  input  logic [11:0]       dwell,
  input  logic [2:0]        slicer,
  input  logic              meas_req,
  output logic              meas_ack,
  input  logic              clear_toggle,
  output logic [15:0]       running_errors,
  output logic              lock,

  // reading results, held in the receive domain while meas_ack is high
  output logic [15:0]       hold_ones,
  output logic [15:0]       hold_errors
);

  // release reset on rck0
  logic rx_rst_n;

  gorva_reset_sync u_rx_reset (.clk(rck0), .rst_n(rst_n), .rst_sync_n(rx_rst_n));

  // retake the decisions on the rise of rck0
  logic [11:0] capture_reg;
  logic [1:0]  group_count;
  logic [35:0] group_shift;
  logic [47:0] word_raw;
  logic [11:0] group_now;

  // regroup as three threshold bits per symbol
  always_comb
    for (int j = 0; j < 4; j++)
      group_now[3*j +: 3] = {capture_reg[8+j], capture_reg[4+j], capture_reg[j]};

  always_ff @(posedge rck0 or negedge rx_rst_n)
    if (!rx_rst_n) begin
      capture_reg <= '0;
      group_count <= '0;
      group_shift <= '0;
      word_raw    <= '0;
    end else begin
      capture_reg <= rx_bits;
      group_count <= group_count + 2'd1;
      group_shift <= {group_now, group_shift[35:12]};
      if (group_count == 2'd3) word_raw <= {group_now, group_shift};
    end

  // Clock the word side on rck0 divided by four. word_raw changes two rck0 cycles
  // before each rise of this clock.
  logic rx_word_clk;

  assign rx_word_clk = group_count[1];

  // bring in the word clock controls
  logic nrz_rx;
  logic req_rx;
  logic clear_rx;
  logic clear_seen;

  gorva_sync #(.WIDTH(3)) u_sync_to_rx (
    .clk(rx_word_clk), .rst_n(rx_rst_n),
    .d({nrz, meas_req, clear_toggle}), .q({nrz_rx, req_rx, clear_rx})
  );

  // decode levels and Gray bits
  logic [15:0][1:0] level;
  logic [31:0]      serial;
  logic [5:0][3:0]  word_ones;
  logic [3:0]       slicer_ones;

  always_comb begin
    serial = '0;
    for (int i = 0; i < 16; i++) begin
      level[i] = {1'b0, word_raw[3*i]} + {1'b0, word_raw[3*i+1]} + {1'b0, word_raw[3*i+2]};
      if (nrz_rx) begin
        serial[i] = level[i][1];
      end else begin
        serial[2*i]   = level[i][1];
        serial[2*i+1] = level[i][1] ^ level[i][0];
      end
    end
  end

  // count each slicer's decisions, 2k on even and 2k+1 on odd symbols of threshold k
  always_comb
    for (int k = 0; k < 3; k++) begin
      logic [7:0] even_bits;
      logic [7:0] odd_bits;
      for (int i = 0; i < 8; i++) begin
        even_bits[i] = word_raw[3*(2*i) + k];
        odd_bits[i]  = word_raw[3*(2*i+1) + k];
      end
      word_ones[2*k]   = ones8(even_bits);
      word_ones[2*k+1] = ones8(odd_bits);
    end

  assign slicer_ones = (slicer < 3'd6) ? word_ones[slicer] : 4'd0;

  // check PRBS7 against the stream's own history
  // Each bit is checked against the bits six and seven before it, so any symbol or word
  // rotation checks clean and one flipped bit counts three times. An all-zero word is
  // counted as a whole word of errors because the lock-up state would check clean.
  logic [6:0]  history;
  logic [38:0] chain;
  logic [31:0] mismatch;
  logic [5:0]  word_errors;
  logic [6:0]  history_next;

  always_comb begin
    chain = {serial, history};
    for (int n = 0; n < 32; n++)
      mismatch[n] = chain[n+7] ^ chain[n+1] ^ chain[n];
    if (nrz_rx) mismatch[31:16] = '0;
    if (nrz_rx) word_errors = (serial[15:0] == '0) ? 6'd16 : ones32(mismatch);
    else        word_errors = (serial == '0) ? 6'd32 : ones32(mismatch);
    history_next = nrz_rx ? serial[15:9] : serial[31:25];
  end

  // count errors, lock and take readings
  typedef enum logic [1:0] {READ_IDLE, READ_RUN, READ_HOLD} read_state_t;

  read_state_t read_state;
  logic [11:0] read_left;
  logic [15:0] errors_rx;
  logic [4:0]  clean_words;
  logic        lock_rx;
  logic [3:0]  snap_count;
  logic        snap_toggle;
  logic [15:0] snap_errors;
  logic        snap_lock;
  logic        ack_rx;

  function automatic logic [15:0] add_saturate(input logic [15:0] total, input logic [5:0] step);
    logic [16:0] sum;
    sum = {1'b0, total} + {11'd0, step};
    return sum[16] ? 16'hffff : sum[15:0];
  endfunction

  always_ff @(posedge rx_word_clk or negedge rx_rst_n)
    if (!rx_rst_n) begin
      history     <= '0;
      errors_rx   <= '0;
      clean_words <= '0;
      lock_rx     <= 1'b0;
      clear_seen  <= 1'b0;
      read_state  <= READ_IDLE;
      read_left   <= '0;
      hold_ones   <= '0;
      hold_errors <= '0;
      ack_rx      <= 1'b0;
      snap_count  <= '0;
      snap_toggle <= 1'b0;
      snap_errors <= '0;
      snap_lock   <= 1'b0;
    end else begin
      history <= history_next;

      // update the running count and lock
      clear_seen <= clear_rx;
      if (clear_rx != clear_seen) errors_rx <= '0;
      else                        errors_rx <= add_saturate(errors_rx, word_errors);
      if (word_errors != '0) begin
        clean_words <= '0;
        lock_rx     <= 1'b0;
      end else if (clean_words != 5'd31) begin
        clean_words <= clean_words + 5'd1;
      end else begin
        lock_rx <= 1'b1;
      end

      // take one reading per request, four-phase handshake
      case (read_state)
        READ_IDLE:
          if (req_rx) begin
            hold_ones   <= '0;
            hold_errors <= '0;
            read_left   <= (dwell == '0) ? 12'd1 : dwell;
            read_state  <= READ_RUN;
          end
        READ_RUN: begin
          hold_ones   <= add_saturate(hold_ones, {2'd0, slicer_ones});
          hold_errors <= add_saturate(hold_errors, word_errors);
          read_left   <= read_left - 12'd1;
          if (read_left == 12'd1) begin
            ack_rx     <= 1'b1;
            read_state <= READ_HOLD;
          end
        end
        default:
          if (!req_rx) begin
            ack_rx     <= 1'b0;
            read_state <= READ_IDLE;
          end
      endcase

      // Publish the running status every 16 words. The snapshot stays still for 32 ns,
      // far longer than the word side needs to see the toggle.
      snap_count <= snap_count + 4'd1;
      if (snap_count == 4'd0) begin
        snap_errors <= errors_rx;
        snap_lock   <= lock_rx;
        snap_toggle <= ~snap_toggle;
      end
    end

  // return to the word clock
  logic ack_word;
  logic snap_word;
  logic snap_seen;

  gorva_sync #(.WIDTH(2)) u_sync_to_word (
    .clk(word_clk), .rst_n(word_rst_n),
    .d({ack_rx, snap_toggle}), .q({ack_word, snap_word})
  );

  assign meas_ack = ack_word;

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      snap_seen      <= 1'b0;
      running_errors <= '0;
      lock           <= 1'b0;
    end else begin
      snap_seen <= snap_word;
      if (snap_word != snap_seen) begin
        running_errors <= snap_errors;
        lock           <= snap_lock;
      end
    end

endmodule
