`timescale 1ns/1ps
// Ports for ngspice's d_cosim, which lists vector bits MSB first. Icarus' shim hung on single
// output vectors wider than 32 bits (74 bits among them), so the outputs go out as vectors of at most 23 bits.

module tdi_ctrl_cosim (
  input  logic [12:0] pins_in,
  output logic [16:0] out_norm,
  output logic [16:0] out_swap,
  output logic [17:0] out_clear,
  output logic [22:0] out_misc
);

  logic [16:0] sel_norm, sel_swap, clear;
  logic [6:0]  cb_enable, code;
  logic        samp_straight, samp_cross, samp_zero;
  logic        cmp_strobe, cmp_swap, cmp_track, cmfb_hold, done, line_start, read_valid;

  tdi_ctrl ctrl (
    .clk           (pins_in[12]),
    .rst_n         (pins_in[11]),
    .phi2          (pins_in[10]),
    .test          (pins_in[9]),
    .load          (pins_in[8]),
    .code_in       (pins_in[7:1]),
    .dec           (pins_in[0]),
    .sel_norm      (sel_norm),
    .sel_swap      (sel_swap),
    .clear         (clear),
    .samp_straight (samp_straight),
    .samp_cross    (samp_cross),
    .samp_zero     (samp_zero),
    .cb_enable     (cb_enable),
    .cmp_strobe    (cmp_strobe),
    .cmp_swap      (cmp_swap),
    .cmp_track     (cmp_track),
    .cmfb_hold     (cmfb_hold),
    .done          (done),
    .line_start    (line_start),
    .read_valid    (read_valid),
    .code          (code)
  );

  assign out_norm  = sel_norm;
  assign out_swap  = sel_swap;
  assign out_clear = {cmp_track, clear};
  assign out_misc  = {samp_straight, samp_cross, samp_zero, cb_enable, cmp_strobe, cmp_swap, cmfb_hold,
                      done, line_start, read_valid, code};

endmodule
