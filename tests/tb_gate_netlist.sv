`timescale 1ns / 1ps

module tb_gate_netlist;

  parameter int ACC_LENGTH = 2048;
  parameter int CAL_ELEMENTS = 7'b1111111;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'b0;
  logic [6:0] comp = 7'b0;
  logic [7:0] elem_p, elem_n;
  logic cal_short, cal_done, cal_fail;
  logic [2:0] code;
  logic [19:0] dout;

  corvel_logic #(
      .ACC_LENGTH(ACC_LENGTH),
      .CAL_ELEMENTS(7'(CAL_ELEMENTS))
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_start(cal_start),
      .comp(comp),
      .elem_p(elem_p),
      .elem_n(elem_n),
      .cal_short(cal_short),
      .cal_done(cal_done),
      .cal_fail(cal_fail),
      .code(code),
      .dout(dout)
  );

  task automatic show(int cycle, string phase);
    $display("%0d %s %b %b %b %b %b %b %b", cycle, phase, elem_p, elem_n, cal_short, cal_done, cal_fail,
             code, dout);
  endtask

  // Each line holds rst_n, cal_start and comp[6:0] for one cycle of 200 ns, in which clk rises at
  // 20 ns and falls at 120 ns and the inputs change at 140 ns. The outputs are shown at 80 and 190 ns.
  logic [8:0] inputs[$];

  initial begin
    string path;
    int file, status;
    logic [8:0] line;

    if (!$value$plusargs("codes=%s", path)) $fatal(1, "no +codes=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      status = $fscanf(file, "%b\n", line);
      if (status != 1) $fatal(1, "unreadable line in %s", path);
      inputs.push_back(line);
    end
    $fclose(file);

    foreach (inputs[k]) begin
      #20 clk = 1'b1;
      #60 show(k, "high");
      #40 clk = 1'b0;
      #20 {rst_n, cal_start, comp} = inputs[k];
      #50 show(k, "low");
      #10;
    end
    $display("cycles = %0d", inputs.size());
    $finish;
  end

endmodule
