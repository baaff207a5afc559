`timescale 1ns / 1ps

module tb_corvel_logic;

  parameter int ACC_LENGTH = 64;
  parameter int CAL_ELEMENTS = 7'b0000001;
  parameter int FIRST_WAIT = 64;
  parameter int WAIT = 16;

  localparam int N = ACC_LENGTH;
  localparam real LSB = 1.0 / 16384.0;

  logic clk = 1'b1;
  logic rst_n;
  logic cal_start = 1'b0;
  logic [6:0] comp = 7'b0;
  logic [7:0] elem_p, elem_n;
  logic cal_short, cal_done, cal_fail;
  logic [2:0] code;
  logic [19:0] dout;

  corvel_logic #(
      .ACC_LENGTH(ACC_LENGTH),
      .CAL_ELEMENTS(7'(CAL_ELEMENTS)),
      .FIRST_WAIT(FIRST_WAIT),
      .WAIT(WAIT)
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

  // phi1 while clk is high, 100 ns period
  always #50 clk = ~clk;

  int failures = 0;
  int edges = 0;
  bit forced = 1'b1;
  int forced_level = 4;
  real mismatch[0:7];
  real input_level = 0.0;
  real integ1 = 0.0, integ2 = 0.0;
  int history[$];

  // upsets: a code of 0 in place of the loop's own decision at one count of an accumulation
  int upsets = 0;
  int upset_at = 30;
  int upset_phase = 0;
  int upsets_done = 0;
  bit restart_pending = 1'b0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0t: %s", $time, what);
  endtask

  function automatic int ones(input logic [7:0] bits);
    ones = 0;
    for (int j = 0; j < 8; j++) ones += bits[j];
  endfunction

  function automatic real signed_dout(input logic [19:0] word);
    int value;
    value = word;
    if (word[19]) value -= 1 << 20;
    signed_dout = value * LSB;
  endfunction

  // behavioural modulator or a forced code, decided after phi1 falls
  always @(negedge clk) begin
    #5;
    if (forced) begin
      comp = 7'((1 << forced_level) - 1);
    end else begin
      real y;
      y = (cal_short ? 0.0 : input_level) + 2.0 * integ1 + integ2;
      for (int j = 0; j < 7; j++) comp[j] = y > 2.0 * j - 6.0;
      if (upsets_done < upsets && dut.sequencer.state == 2'd2 &&
          int'(dut.sequencer.exchange) == upset_phase && int'(dut.sequencer.count) == upset_at) begin
        comp = 7'b0;
        upsets_done++;
        restart_pending = 1'b1;
      end
    end
  end

  // phi2: charge of the driven elements
  always @(negedge clk) begin
    #25;
    if (!forced) begin
      real drive;
      drive = 0.0;
      for (int e = 0; e < 8; e++) begin
        if (elem_p[e]) drive += 1.0 + mismatch[e];
        if (elem_n[e]) drive -= 1.0 + mismatch[e];
      end
      integ2 = integ2 + integ1;
      integ1 = integ1 + (cal_short ? 0.0 : input_level) - drive;
    end
  end

  // code count after reset, and a record of the registered codes
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      edges++;
      history.push_back(int'(code));
    end
  end

  // elements must hold across the rising edge and through phi2
  logic [15:0] before_rise, early_phi2;
  always @(posedge clk) begin
    before_rise = {elem_p, elem_n};
    #1;
    if ({elem_p, elem_n} !== before_rise) fail("elements changed on the rising edge");
  end

  always @(negedge clk) begin
    #6 early_phi2 = {elem_p, elem_n};
    #43;
    if ({elem_p, elem_n} !== early_phi2) fail("elements changed during phi2");
  end

  // structure of the mapping in every cycle
  int under_test = -1;
  bit exchanged = 1'b0;
  int usage[0:7];
  always @(negedge clk) begin
    #25;
    if (rst_n) begin
      int level, parked, active;
      level = ones({1'b0, comp});
      parked = -1;
      active = 0;
      if ((elem_p & elem_n) != 8'b0) fail("element both P and N");
      if (ones(elem_p) != level) fail($sformatf("%0d elements on P for code %0d", ones(elem_p), level));
      for (int e = 0; e < 8; e++)
        if (!elem_p[e] && !elem_n[e]) begin
          if (parked >= 0) fail("more than one element parked");
          parked = e;
        end
      if (!cal_short) begin
        under_test = -1;
        exchanged = 1'b0;
        if ({elem_p[6:0], elem_n[6:0]} !== {7'((1 << level) - 1), ~7'((1 << level) - 1)} || parked != 7)
          fail($sformatf("normal mapping wrong for code %0d", level));
      end else begin
        if (parked == 7 && restart_pending) begin
          // a restarted pair begins again with accumulation A of the same element
          exchanged = 1'b0;
          restart_pending = 1'b0;
        end
        if (parked == 7 && under_test >= 0 && exchanged) begin
          // back from an exchange: the next element of the mask
          under_test++;
          while (under_test < 7 && !CAL_ELEMENTS[under_test]) under_test++;
          for (int e = 0; e < 8; e++) usage[e] = 0;
          exchanged = 1'b0;
        end
        if (under_test < 0) begin
          under_test = 0;
          while (under_test < 7 && !CAL_ELEMENTS[under_test]) under_test++;
          for (int e = 0; e < 8; e++) usage[e] = 0;
        end
        if (parked == 7) begin
          if (level > 0 && !elem_p[under_test]) fail("element under test not in position 1");
        end else if (parked == under_test) begin
          if (level > 0 && !elem_p[7]) fail("reference not in position 1");
          exchanged = 1'b1;
        end else begin
          fail($sformatf("element %0d parked during calibration of %0d", parked, under_test));
        end
        for (int e = 0; e < 7; e++)
          if (e != under_test && elem_p[e]) usage[e]++;
        for (int a = 0; a < 7; a++)
          for (int b = 0; b < 7; b++)
            if (a != under_test && b != under_test && usage[a] - usage[b] > 1)
              fail("rotation unbalanced");
      end
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic release_reset;
    #20 rst_n = 1'b1;
  endtask

  task automatic wait_calibration(input int limit);
    int start;
    start = edges;
    while (!cal_done && !cal_fail && edges - start < limit) begin
      @(posedge clk);
      #2;
    end
  endtask

  function automatic int calibration_edges();
    int count;
    count = 0;
    for (int e = 0; e < 7; e++) count += CAL_ELEMENTS[e];
    return FIRST_WAIT + count * 2 * (N - 1) + (2 * count - 1) * WAIT;
  endfunction

  // cycles that one restarted pair adds: the accumulations run until the upset, then a wait
  function automatic int restart_edges();
    return upset_phase * (N - 1 + WAIT) + upset_at + 1 + WAIT;
  endfunction

  // dout after two cycles of a held code is V + T(k)
  real entries[0:7];
  task automatic read_table;
    forced = 1'b1;
    for (int k = 0; k < 8; k++) begin
      forced_level = k;
      cycles(3);
      #2 entries[k] = signed_dout(dout) - (2.0 * k - 7.0);
    end
  endtask

  task automatic check_raw_path;
    read_table();
    for (int k = 0; k < 8; k++)
      if (entries[k] != 0.0) fail($sformatf("table entry %0d is %f, not zero", k, entries[k]));
  endtask

  // one element in a behavioural loop, then its estimate against the injected error
  task automatic run_estimate;
    real expected, estimate, bound;
    int element;
    element = 0;
    while (!CAL_ELEMENTS[element]) element++;
    forced = 1'b0;
    release_reset();
    wait_calibration(calibration_edges() + upsets * restart_edges() + 10);
    if (!cal_done || cal_fail) fail("calibration did not finish");
    if (upsets_done != upsets) fail($sformatf("%0d upsets injected, not %0d", upsets_done, upsets));
    if (edges != calibration_edges() + upsets * restart_edges())
      fail($sformatf("done after %0d cycles, not %0d", edges, calibration_edges() + upsets * restart_edges()));
    cycles(1);
    #2 if (cal_short) fail("cal_short still high after calibration");

    input_level = 0.7;
    cycles(40);
    read_table();
    estimate = entries[7];
    expected = mismatch[element] - mismatch[7];
    // each of the two accumulations leaves at most 16 / N^2 at its ends, then the rounding
    bound = 32.0 / (N * N) + LSB / 2.0;
    $display("estimate = %.6f", estimate);
    $display("expected = %.6f", expected);
    for (int k = 0; k < 8; k++)
      if (entries[k] != (k > element ? estimate : -estimate)) fail($sformatf("table entry %0d inconsistent", k));
    if (estimate - expected > bound || expected - estimate > bound)
      fail($sformatf("estimate %f against %f beyond %f", estimate, expected, bound));
  endtask

  // four codes of 0 in the accumulations of one element, after one in the first wait that
  // must be ignored; the fourth ends the calibration
  task automatic run_failure;
    int expected;
    forced = 1'b0;
    release_reset();
    cycles(10);
    forced = 1'b1;
    forced_level = 0;
    cycles(1);
    forced = 1'b0;
    upsets = 4;
    expected = FIRST_WAIT + 3 * restart_edges() + restart_edges() - WAIT;
    wait_calibration(expected + 10);
    if (!cal_fail) fail("cal_fail not raised by four codes of 0");
    if (cal_done) fail("cal_done raised after a failure");
    if (upsets_done != 4) fail($sformatf("%0d upsets injected, not 4", upsets_done));
    if (edges != expected) fail($sformatf("failed after %0d cycles, not %0d", edges, expected));
    cycles(1);
    #2 if (cal_short) fail("cal_short still high after a failure");
    check_raw_path();
    $display("cal_fail = %0d", cal_fail);
  endtask

  // fixed code sequence through every element, then the correction against the known table
  task automatic run_table;
    longint sums[0:6];
    int lfsr, first, index, start, m, weight, k;
    real expected[0:7];
    real e_fixed, want;

    lfsr = 16'hace1;
    forced = 1'b1;
    forced_level = 4;
    for (int e = 0; e < 7; e++) sums[e] = 0;
    release_reset();
    while (!cal_done && edges < calibration_edges() + 10) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]} & 16'hffff;
      forced_level = 1 + lfsr % 7;
      @(posedge clk);
      #2;
    end
    if (edges != calibration_edges()) fail($sformatf("done after %0d cycles, not %0d", edges, calibration_edges()));

    // accumulation windows counted from the first code after reset
    index = 0;
    for (int e = 0; e < 7; e++) begin
      if (!CAL_ELEMENTS[e]) continue;
      start = FIRST_WAIT + index * 2 * (N - 1 + WAIT);
      for (int phase = 0; phase < 2; phase++) begin
        for (m = 0; m < N - 1; m++) begin
          weight = m + 1 < N - 1 - m ? m + 1 : N - 1 - m;
          k = history[start + m];
          sums[e] += (phase ? weight : -weight) * (2 * k - 7);
        end
        start += N - 1 + WAIT;
      end
      index++;
    end
    for (k = 0; k < 8; k++) expected[k] = 0.0;
    for (int e = 0; e < 7; e++) begin
      e_fixed = $floor($itor(sums[e]) * 4.0 / (N * N) / LSB + 0.5) * LSB;
      for (k = 0; k < 8; k++) expected[k] += k > e ? e_fixed : -e_fixed;
    end

    // random codes against V + 2 T(k[n-1]) - T(k[n-2])
    history.delete();
    for (int n = 0; n < 60; n++) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]} & 16'hffff;
      forced_level = lfsr % 8;
      @(posedge clk);
      #2;
      if (n >= 3) begin
        want = 2.0 * history[n] - 7.0 + 2.0 * expected[history[n-1]] - expected[history[n-2]];
        if (int'(code) != history[n]) fail("code output wrong");
        if (signed_dout(dout) != want)
          fail($sformatf("dout %f, expected %f", signed_dout(dout), want));
      end
    end
    read_table();
    for (k = 0; k < 8; k++) $display("table_%0d = %.6f", k, entries[k]);

    // a new calibration clears the table and runs again
    cal_start = 1'b1;
    cycles(1);
    #10 cal_start = 1'b0;
    cycles(3);
    #2 if (cal_done || !cal_short) fail("cal_start did not restart the calibration");
    check_raw_path();
    wait_calibration(calibration_edges() + 10);
    if (!cal_done) fail("second calibration did not finish");
  endtask

  // a build without calibration starts in normal operation on the raw path
  task automatic run_normal;
    forced = 1'b1;
    release_reset();
    for (int n = 0; n < 40; n++) begin
      forced_level = (n * 5) % 8;
      @(posedge clk);
      #2;
      if (cal_short || !cal_done || cal_fail) fail("not in normal operation");
      if (n >= 1 && signed_dout(dout) != 2.0 * forced_level - 7.0) fail("dout is not the raw code");
    end
    $display("cal_done = %0d", cal_done);
  endtask

  initial begin
    for (int e = 0; e < 8; e++) mismatch[e] = 0.0;
    rst_n = 1'b0;
    for (int e = 0; e < 8; e++) begin
      real value;
      if ($value$plusargs($sformatf("error%0d=%%f", e), value)) mismatch[e] = value;
    end
    void'($value$plusargs("upsets=%d", upsets));
    void'($value$plusargs("upset_at=%d", upset_at));
    void'($value$plusargs("upset_phase=%d", upset_phase));

    if ($test$plusargs("estimate")) run_estimate();
    else if ($test$plusargs("failure")) run_failure();
    else if ($test$plusargs("table")) run_table();
    else if ($test$plusargs("normal")) run_normal();
    else fail("no scenario given");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
