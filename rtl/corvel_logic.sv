`timescale 10ns / 10ns

module corvel_logic #(
    parameter int ACC_LENGTH = 2048,
    parameter logic [6:0] CAL_ELEMENTS = 7'b1111111,
    parameter int FIRST_WAIT = 64,
    parameter int WAIT = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic [6:0]  comp,
    output logic [7:0]  elem_p,
    output logic [7:0]  elem_n,
    output logic        cal_short,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [2:0]  code,
    output logic [19:0] dout
);

  localparam logic [2:0] FIRST_ELEMENT =
      CAL_ELEMENTS[0] ? 3'd0 : CAL_ELEMENTS[1] ? 3'd1 : CAL_ELEMENTS[2] ? 3'd2 :
      CAL_ELEMENTS[3] ? 3'd3 : CAL_ELEMENTS[4] ? 3'd4 : CAL_ELEMENTS[5] ? 3'd5 :
      CAL_ELEMENTS[6] ? 3'd6 : 3'd7;

  logic [2:0] level;
  logic calibrating;
  logic [2:0] element;
  logic exchange;
  logic [7:0][19:0] cal_table;

  // code of the live decision, counted so that a bubble cannot misplace it
  always_comb begin
    level = 3'd0;
    for (int j = 0; j < 7; j++) level = level + {2'b00, comp[j]};
  end

  corvel_sequencer #(
      .ACC_LENGTH(ACC_LENGTH),
      .CAL_ELEMENTS(CAL_ELEMENTS),
      .FIRST_ELEMENT(FIRST_ELEMENT),
      .FIRST_WAIT(FIRST_WAIT),
      .WAIT(WAIT)
  ) sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .cal_start(cal_start),
      .level(level),
      .calibrating(calibrating),
      .element(element),
      .exchange(exchange),
      .cal_done(cal_done),
      .cal_fail(cal_fail),
      .cal_table(cal_table)
  );

  corvel_element_map #(
      .FIRST_ELEMENT(FIRST_ELEMENT)
  ) element_map (
      .clk(clk),
      .rst_n(rst_n),
      .level(level),
      .code(code),
      .calibrating(calibrating),
      .element(element),
      .exchange(exchange),
      .cal_short(cal_short),
      .elem_p(elem_p),
      .elem_n(elem_n)
  );

  corvel_corrector corrector (
      .clk(clk),
      .rst_n(rst_n),
      .level(level),
      .apply(cal_done),
      .cal_table(cal_table),
      .code(code),
      .dout(dout)
  );

endmodule
