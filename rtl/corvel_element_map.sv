`timescale 10ns / 10ns

module corvel_element_map #(
    parameter logic [2:0] FIRST_ELEMENT = 3'd0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] level,
    input  logic [2:0] code,
    input  logic       calibrating,
    input  logic [2:0] element,
    input  logic       exchange,
    output logic       cal_short,
    output logic [7:0] elem_p,
    output logic [7:0] elem_n
);

  localparam bit ANY_ELEMENT = FIRST_ELEMENT != 3'd7;

  logic rotating;
  logic [2:0] swapped;
  logic swapped_out;
  logic [2:0] pointer;
  logic [3:0] advanced;
  logic [2:0] leader, parked;

  // elements other than the one under test that were on P last cycle
  assign advanced = {1'b0, pointer} + (code == 3'd0 ? 4'd0 : {1'b0, code} - 4'd1);

  // Registered mapping state changes on the falling edge only. The rising edge ends phi2,
  // and the falling edge ends phi1 before phi2 connects the elements to the summing node.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_short <= ANY_ELEMENT;
      rotating <= ANY_ELEMENT;
      swapped <= FIRST_ELEMENT;
      swapped_out <= 1'b0;
      pointer <= 3'd0;
    end else begin
      cal_short <= calibrating;
      rotating <= calibrating;
      swapped <= element;
      swapped_out <= exchange;
      if (!rotating) pointer <= 3'd0;
      else if (advanced >= 4'd6) pointer <= 3'(advanced - 4'd6);
      else pointer <= advanced[2:0];
    end
  end

  assign leader = swapped_out ? 3'd7 : swapped;
  assign parked = swapped_out ? swapped : 3'd7;

  always_comb begin
    elem_p = 8'b0;
    elem_n = 8'b0;
    if (!rotating) begin
      for (int e = 0; e < 7; e++) begin
        elem_p[e] = int'(level) > e;
        elem_n[e] = !(int'(level) > e);
      end
    end else begin
      // rotation over the six elements that stay in positions 2 to 7
      for (int e = 0; e < 7; e++) begin
        int slot, position;
        slot = e < int'(swapped) ? e : e - 1;
        position = 2 + (slot >= int'(pointer) ? slot - int'(pointer) : slot + 6 - int'(pointer));
        elem_p[e] = int'(level) >= position;
        elem_n[e] = int'(level) < position;
      end
      elem_p[leader] = level != 3'd0;
      elem_n[leader] = level == 3'd0;
      elem_p[parked] = 1'b0;
      elem_n[parked] = 1'b0;
    end
  end

endmodule
