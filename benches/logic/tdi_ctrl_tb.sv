`timescale 1ns/1ps
// Self-checking bench of the sequencer around a behavioural column: rotation, polarity and clears
// in TDI, a full search against a hidden Cb target with a comparator offset, an aborted search,
// and no unknown output after reset. It prints "failures = N" and "unknown_outputs = N".

module tdi_ctrl_tb;

  localparam real SLOT = 250.0;
  localparam real LSB_MV = 6.8;

  logic       clk = 1'b1, rst_n = 1'b0, phi2 = 1'b0, test = 1'b0, load = 1'b0, dec = 1'b0;
  logic [6:0] code_in = '0;

  logic [16:0] sel_norm, sel_swap, clear;
  logic        samp_straight, samp_cross, samp_zero, cmp_strobe, cmp_swap, cmp_track, cmfb_hold;
  logic        done, line_start, read_valid;
  logic [6:0]  cb_enable, code;

  tdi_ctrl dut (.*);

  int failures = 0;
  int unknown_outputs = 0;

  always #15.625 clk = ~clk;
  always begin
    #115 phi2 = 1'b1;
    #130 phi2 = 1'b0;
    #5;
  end

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL %0t ns: %s", $time, what);
  endtask

  // behavioural column in test mode: the read lands (code - target) LSB above 600 mV
  real target_lsb = 41.3;
  real offset_mv = 0.0;
  always @(posedge cmp_strobe) begin
    real above_mv;
    if (cmp_track) fail("comparator strobed while it tracks the output");
    above_mv = (cb_enable - target_lsb) * LSB_MV - 3.4;
    // the comparator sees the offset with the opposite sign once its inputs are swapped
    dec <= (above_mv + (cmp_swap ? -offset_mv : offset_mv)) > 0.0;
  end

  // output checks in the middle of phi2 of every slot
  function automatic int ones(input logic [16:0] bits);
    return $countones(bits);
  endfunction

  task automatic check_tdi_line(input int line);
    for (int row = 0; row <= 16; row++) begin
      int expected;
      if (row == 0 && !line_start) fail($sformatf("line %0d: no line_start in slot 0", line));
      if (row != 0 && line_start) fail($sformatf("line %0d: line_start in slot %0d", line, row));
      expected = row < 16 ? ((line - row) % 17 + 17) % 17 : ((line - 15) % 17 + 17) % 17;
      if (ones(sel_norm | sel_swap) != 1) fail($sformatf("line %0d slot %0d: %0d capacitors selected", line, row, ones(sel_norm | sel_swap)));
      if (row < 16 && row % 2 == 1 && !sel_swap[expected]) fail($sformatf("line %0d row %0d: capacitor %0d not swapped", line, row, expected));
      if (row < 16 && row % 2 == 0 && !sel_norm[expected]) fail($sformatf("line %0d row %0d: capacitor %0d not normal", line, row, expected));
      if (row == 16 && !(sel_norm[expected] && samp_zero)) fail($sformatf("line %0d: read of capacitor %0d missing", line, expected));
      if (row < 16 && (samp_cross != row[0] || samp_straight == row[0])) fail($sformatf("line %0d row %0d: sampler polarity", line, row));
      if (clear != 17'(1) << ((line + 1) % 17)) fail($sformatf("line %0d slot %0d: clear %h", line, row, clear));
      if (row == 16 && read_valid != (line >= 15)) fail($sformatf("line %0d: read_valid %b", line, read_valid));
      #(SLOT);
    end
  endtask

  // one full search; returns the code
  task automatic run_search(input real target, input real offset, output logic [6:0] found);
    target_lsb = target;
    offset_mv = offset;
    test = 1'b1;
    wait (done == 1'b0);
    fork
      begin wait (done == 1'b1); end
      begin #(250.0 * 200); fail("search did not end"); end
    join_any
    disable fork;
    found = code;
    #(SLOT * 2);
  endtask

  // hidden Cb targets and comparator offsets of both signs
  real targets[4] = '{41.3, 18.6, 95.2, 7.8};
  real offsets[4] = '{0.5, -0.5, 0.8, -0.8};

  initial begin
    logic [6:0] found, kept;
    bit seen_all_clear;
    int expected;

    // reset: no output may be unknown once the first line starts
    #1000 rst_n = 1'b1;
    @(posedge line_start);
    foreach (sel_norm[k]) if ($isunknown(sel_norm[k]) || $isunknown(sel_swap[k]) || $isunknown(clear[k])) unknown_outputs++;
    if ($isunknown({samp_straight, samp_cross, samp_zero, cb_enable, cmp_strobe, cmp_swap, cmp_track, cmfb_hold,
                    done, line_start, read_valid, code})) unknown_outputs++;

    // TDI from the first line_start: rotation, polarity, clears for 18 lines
    #150;
    for (int line = 0; line < 18; line++) check_tdi_line(line);

    // full searches
    begin
      for (int k = 0; k < 4; k++) begin
        expected = $rtoi(targets[k] + 0.5);
        run_search(targets[k], offsets[k], found);
        if (found - expected > 1 || expected - found > 1)
          fail($sformatf("target %.1f LSB, offset %.1f mV: code %0d, expected %0d", targets[k], offsets[k], found, expected));
        test = 1'b0;
        // the clear slot after test falls clears every capacitor
        seen_all_clear = 0;
        repeat (40) begin
          #25;
          if (clear == '1) seen_all_clear = 1;
        end
        if (!seen_all_clear) fail("no clear of every capacitor after test fell");
        #(SLOT * 20);
      end
    end

    // aborted search: the code in use must stay
    kept = code;
    target_lsb = 120.0;
    test = 1'b1;
    #(SLOT * 17 + SLOT * 18 * 2 + SLOT * 5);
    test = 1'b0;
    #(SLOT * 4);
    if (code != kept) fail($sformatf("aborted search changed the code from %0d to %0d", kept, code));
    if (done) fail("done after an aborted search");

    // direct load
    code_in = 7'd77;
    @(posedge clk) load = 1'b1;
    @(posedge clk) load = 1'b0;
    #(SLOT * 2);
    if (code != 7'd77 || cb_enable != 7'd77) fail($sformatf("load gave code %0d, Cb %0d", code, cb_enable));

    // fixed-code trial: load held high in test mode, and the comparator lets go of the output only
    // late in the last integration
    code_in = 7'd23;
    load = 1'b1;
    test = 1'b1;
    wait (sel_norm[0] && clear[0] && !dut.clear[1] && dut.mode == dut.TRIAL);
    #(SLOT / 4 + SLOT);
    for (int slot = 1; slot < 18; slot++) begin
      if (cb_enable != 7'd23) fail($sformatf("fixed-code trial slot %0d runs Cb %0d", slot, cb_enable));
      if (cmfb_hold) fail($sformatf("CMFB held in trial slot %0d", slot));
      if (!cmp_track && slot < 16) fail($sformatf("comparator let go of the output in trial slot %0d", slot));
      if (cmp_track && slot == 17) fail("comparator tracks the output in the read slot");
      #(SLOT);
    end
    test = 1'b0;
    load = 1'b0;
    #(SLOT * 4);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(250.0 * 5000);
    $display("FAIL bench timed out");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
