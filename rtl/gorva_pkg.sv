// Gorva logic shared types and functions

package gorva_pkg;

  // Receive phase code width of the 128-code interpolator. rtl/generate_regs.sh reads this
  // line for the register map, so run make logic-regs after a change.
  localparam int PHASE_BITS  = 7;
  localparam int PHASE_CODES = 1 << PHASE_BITS;

  // mode register values
  localparam logic [1:0] MODE_IDLE = 2'd0;
  localparam logic [1:0] MODE_PAM4 = 2'd1;
  localparam logic [1:0] MODE_NRZ  = 2'd2;

  // transmit pattern select
  typedef enum logic [1:0] {
    TX_ZERO  = 2'd0,
    TX_PRBS  = 2'd1,
    TX_LEVEL = 2'd2
  } tx_select_t;

  // State holds the last seven bits, [0] newest, so the next bit is state[5] ^ state[6] (x^7 + x^6 + 1).
  function automatic logic [31:0] prbs7_bits(input logic [6:0] state);
    logic [6:0] s;
    logic [31:0] bits;
    s = state;
    for (int n = 0; n < 32; n++) begin
      bits[n] = s[5] ^ s[6];
      s = {s[5:0], bits[n]};
    end
    return bits;
  endfunction

  // state after count bits of the sequence whose first 32 bits are bits
  function automatic logic [6:0] prbs7_state_after(input logic [31:0] bits, input logic nrz);
    logic [6:0] s;
    for (int i = 0; i < 7; i++)
      s[i] = nrz ? bits[15 - i] : bits[31 - i];
    return s;
  endfunction

  function automatic logic [3:0] ones8(input logic [7:0] value);
    logic [3:0] count;
    count = '0;
    for (int i = 0; i < 8; i++) count += {3'd0, value[i]};
    return count;
  endfunction

  function automatic logic [5:0] ones32(input logic [31:0] value);
    logic [5:0] count;
    count = '0;
    for (int i = 0; i < 32; i++) count += {5'd0, value[i]};
    return count;
  endfunction

  // floor(16 * num / den) for 0 <= num < den, by restoring division
  function automatic logic [3:0] fraction16(input logic [16:0] num, input logic [16:0] den);
    logic [17:0] rest;
    logic [3:0] quotient;
    rest = {1'b0, num};
    for (int i = 3; i >= 0; i--) begin
      rest = rest << 1;
      if (rest >= {1'b0, den}) begin
        rest = rest - {1'b0, den};
        quotient[i] = 1'b1;
      end else begin
        quotient[i] = 1'b0;
      end
    end
    return quotient;
  endfunction

endpackage
