`timescale 10ns / 10ns

module corvel_corrector (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [2:0]        level,
    input  logic              apply,
    input  logic [7:0][19:0]  cal_table,
    output logic [2:0]        code,
    output logic [19:0]       dout
);

  logic [2:0] previous;
  logic signed [5:0] steps;
  logic signed [19:0] value, recent, older, error;

  // level is k[n] at this edge, code holds k[n-1] and previous k[n-2]
  assign steps = $signed({2'b00, level, 1'b0}) - 6'sd7;
  assign value = {steps, 14'b0};
  assign recent = apply ? cal_table[code] : 20'sd0;
  assign older = apply ? cal_table[previous] : 20'sd0;
  assign error = (recent <<< 1) - older;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= 3'd0;
      previous <= 3'd0;
      dout <= 20'd0;
    end else begin
      code <= level;
      previous <= code;
      dout <= value + error;
    end
  end

endmodule
