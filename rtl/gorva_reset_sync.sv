// Reset synchroniser

module gorva_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);
  logic stage1_reg;
  logic stage2_reg;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage1_reg <= 1'b0;
      stage2_reg <= 1'b0;
    end else begin
      stage1_reg <= 1'b1;
      stage2_reg <= stage1_reg;
    end

  assign rst_sync_n = stage2_reg;
endmodule
