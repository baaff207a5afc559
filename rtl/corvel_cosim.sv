`timescale 10ns / 10ns

// The shim of d_cosim reports a time reversal whenever ngspice rejects a timestep by more than
// one tick of the simulation precision, so the precision is 10 ns, far below the clock period.

// The Icarus shim of d_cosim moves at most 32 bits a port, so the outputs are split into
// the drive to the modulator and the recorded results.
module corvel_cosim #(
    parameter int ACC_LENGTH = 2048,
    parameter int CAL_ELEMENTS = 7'b1111111,
    parameter int FIRST_WAIT = 64,
    parameter int WAIT = 16
) (
    input  logic [9:0]  pins,
    output logic [16:0] drive,
    output logic [24:0] record
);

  corvel_logic #(
      .ACC_LENGTH(ACC_LENGTH),
      .CAL_ELEMENTS(7'(CAL_ELEMENTS)),
      .FIRST_WAIT(FIRST_WAIT),
      .WAIT(WAIT)
  ) core (
      .clk(pins[9]),
      .rst_n(pins[8]),
      .cal_start(pins[7]),
      .comp(pins[6:0]),
      .elem_p(drive[16:9]),
      .elem_n(drive[8:1]),
      .cal_short(drive[0]),
      .cal_done(record[24]),
      .cal_fail(record[23]),
      .code(record[22:20]),
      .dout(record[19:0])
  );

endmodule
