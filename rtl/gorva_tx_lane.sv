// Transmit lane

module gorva_tx_lane
  import gorva_pkg::*;
#(parameter logic [6:0] SEED = 7'h01) (
  // word clock side
  input  logic       word_clk,
  input  logic       word_rst_n,
  input  tx_select_t select,
  input  logic       nrz,
  input  logic [1:0] level,

  // 2 GHz side
  input  logic       ck_2g,
  input  logic       fast_rst_n,
  input  logic       load,
  output logic [3:0] msb_nibble,
  output logic [3:0] msb_post_nibble,
  output logic [3:0] lsb_nibble,
  output logic [3:0] lsb_post_nibble
);

  logic [6:0]  prbs_state;
  logic [31:0] prbs_next;
  logic [15:0] msb_word;
  logic [15:0] lsb_word;
  logic [15:0] msb_next;
  logic [15:0] lsb_next;

  assign prbs_next = prbs7_bits(prbs_state);

  // map the pattern onto the two planes
  always_comb begin
    msb_next = '0;
    lsb_next = '0;
    case (select)
      TX_PRBS:
        for (int i = 0; i < 16; i++) begin
          if (nrz) begin
            msb_next[i] = prbs_next[i];
            lsb_next[i] = prbs_next[i];
          end else begin
            msb_next[i] = prbs_next[2*i];
            lsb_next[i] = prbs_next[2*i] ^ prbs_next[2*i+1];
          end
        end
      TX_LEVEL: begin
        msb_next = {16{level[1]}};
        lsb_next = {16{level[0]}};
      end
      default: ;
    endcase
  end

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      prbs_state <= SEED;
      msb_word   <= '0;
      lsb_word   <= '0;
    end else begin
      if (select == TX_PRBS) prbs_state <= prbs7_state_after(prbs_next, nrz);
      msb_word <= msb_next;
      lsb_word <= lsb_next;
    end

  // serialise each plane 16:4
  // The word registers change on the word clock edge two ck_2g cycles before load, so the
  // load edge sees them settled for a whole ck_2g period or more.
  logic [11:0] msb_rest;
  logic [11:0] lsb_rest;
  logic [3:0]  msb_now;
  logic [3:0]  lsb_now;

  assign msb_now = load ? msb_word[3:0] : msb_rest[3:0];
  assign lsb_now = load ? lsb_word[3:0] : lsb_rest[3:0];

  always_ff @(posedge ck_2g or negedge fast_rst_n)
    if (!fast_rst_n) begin
      msb_rest        <= '0;
      lsb_rest        <= '0;
      msb_nibble      <= '0;
      lsb_nibble      <= '0;
      msb_post_nibble <= '0;
      lsb_post_nibble <= '0;
    end else begin
      msb_rest        <= load ? msb_word[15:4] : {4'd0, msb_rest[11:4]};
      lsb_rest        <= load ? lsb_word[15:4] : {4'd0, lsb_rest[11:4]};
      msb_nibble      <= msb_now;
      lsb_nibble      <= lsb_now;
      msb_post_nibble <= {msb_now[2:0], msb_nibble[3]};
      lsb_post_nibble <= {lsb_now[2:0], lsb_nibble[3]};
    end

endmodule
