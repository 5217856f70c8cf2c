`timescale 1ns/1ps
// Sequencer and Cb trim search of the TDI column.
// We lock onto the bench's phases by the rising edge of phi2 and then step one 250 ns slot every
// eight clocks: 16 integration slots and one read slot a line, the capacitor pointer moving by one
// each line, the polarity following the row parity. In test mode the same column runs a
// successive-approximation search of the Cb code on capacitor 0, and loads the code only when done.
// The comparator stores the output of the last integration of a trial and compares the read with it,
// so neither the output common mode nor most of the OTA offset reaches the decision.

module tdi_ctrl #(
  parameter int CAPS = 17,
  parameter int ROWS = 16,
  parameter int BITS = 7
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            phi2,
  input  logic            test,
  input  logic            load,
  input  logic [BITS-1:0] code_in,
  input  logic            dec,

  output logic [CAPS-1:0] sel_norm,
  output logic [CAPS-1:0] sel_swap,
  output logic [CAPS-1:0] clear,
  output logic            samp_straight,
  output logic            samp_cross,
  output logic            samp_zero,
  output logic [BITS-1:0] cb_enable,
  output logic            cmp_strobe,
  output logic            cmp_swap,
  output logic            cmp_track,
  output logic            cmfb_hold,
  output logic            done,
  output logic            line_start,
  output logic            read_valid,
  output logic [BITS-1:0] code
);

  localparam int SLOTS = ROWS + 1;
  localparam int TRIAL_SLOTS = ROWS + 2;

  typedef enum logic [2:0] {LOCK, CLEAR, TDI, TEST_IDLE, TRIAL, TEST_DONE} mode_t;

  // phase lock: phi2 is high at the clock edges of cycles 4 to 7
  logic       phi2_q, phi2_qq, locked;
  logic [2:0] cycle;
  wire        phi2_rise = phi2_q & ~phi2_qq;
  wire        tick = locked & (cycle == 3'd7);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phi2_q  <= 1'b0;
      phi2_qq <= 1'b0;
      locked  <= 1'b0;
      cycle   <= 3'd0;
    end else begin
      phi2_q  <= phi2;
      phi2_qq <= phi2_q;
      if (phi2_rise && !locked) begin
        locked <= 1'b1;
        cycle  <= 3'd5;
      end else begin
        cycle <= cycle + 3'd1;
      end
    end
  end

  // sequence state
  mode_t           mode;
  logic [4:0]      slot;
  logic [4:0]      line_ptr;
  logic [3:0]      filled;
  logic [2:0]      trial;
  logic [BITS-1:0] work;
  logic            first_above;
  logic            test_seen;

  // Two comparator strobes in the low halves of cycles 6 and 7 of the read slot, inputs swapped for
  // the second. Each strobe is the XOR of a falling-edge and a rising-edge toggle, so it is clean
  // without gating the clock.
  logic strobe_arm, strobe_fall, strobe_rise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      strobe_arm  <= 1'b0;
      strobe_rise <= 1'b0;
      cmp_swap    <= 1'b0;
      first_above <= 1'b0;
    end else begin
      strobe_rise <= strobe_fall;
      if (mode == TRIAL && slot == 5'(TRIAL_SLOTS - 1) && cycle == 3'd5) strobe_arm <= 1'b1;
      else if (cycle == 3'd7) strobe_arm <= 1'b0;
      if (strobe_arm && cycle == 3'd6) begin
        first_above <= dec;
        cmp_swap    <= 1'b1;
      end else if (cycle == 3'd7) begin
        cmp_swap <= 1'b0;
      end
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe_fall <= 1'b0;
    else if (strobe_arm) strobe_fall <= ~strobe_fall;
  end

  assign cmp_strobe = strobe_fall ^ strobe_rise;

  // The comparator lets go of the output at the start of the last clock of the trial's last
  // integration, 26 ns before phi2 ends, and tracks again from the end of the read slot. Both
  // moves fall on rising clock edges, where the bench guards the analog steps.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cmp_track <= 1'b1;
    else if (mode == TRIAL && slot == 5'(TRIAL_SLOTS - 2) && cycle == 3'd6) cmp_track <= 1'b0;
    else if (tick && !(mode == TRIAL && slot == 5'(TRIAL_SLOTS - 2) && test)) cmp_track <= 1'b1;
  end

  // the comparator un-swaps its decision, so both strobes must read "above"
  wire above = first_above & dec;
  wire read_end = mode == TRIAL && slot == 5'(TRIAL_SLOTS - 1);
  wire search_end = read_end && trial == 3'd0;
  wire line_end = slot == 5'(SLOTS - 1);

  // next slot
  mode_t           next_mode;
  logic [4:0]      next_slot;
  logic [4:0]      next_ptr;
  logic [BITS-1:0] work_next;

  always_comb begin
    next_mode = mode;
    next_slot = slot + 5'd1;
    next_ptr  = line_ptr;
    work_next = work;
    case (mode)
      LOCK: next_mode = CLEAR;

      CLEAR: begin
        next_mode = mode_t'(test ? TEST_IDLE : TDI);
        next_slot = '0;
        next_ptr  = '0;
      end

      TDI: begin
        if (test && !test_seen) begin
          next_mode = TEST_IDLE;
          next_slot = '0;
        end else if (line_end) begin
          next_slot = '0;
          next_ptr  = (line_ptr == 5'(CAPS - 1)) ? '0 : line_ptr + 5'd1;
        end
      end

      TEST_IDLE: begin
        if (!test) begin
          next_mode = CLEAR;
        end else if (line_end) begin
          next_mode = TRIAL;
          next_slot = '0;
          work_next = BITS'(1) << (BITS - 1);
        end
      end

      TRIAL: begin
        if (!test) begin
          next_mode = CLEAR;
        end else if (read_end) begin
          next_slot = '0;
          if (above) work_next[trial] = 1'b0;
          if (trial != 3'd0) work_next[trial - 3'd1] = 1'b1;
          else next_mode = TEST_DONE;
        end
      end

      TEST_DONE: if (!test) next_mode = CLEAR;

      default: next_mode = LOCK;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode      <= LOCK;
      slot      <= '0;
      line_ptr  <= '0;
      filled    <= '0;
      trial     <= '0;
      work      <= '0;
      code      <= '0;
      done      <= 1'b0;
      test_seen <= 1'b0;
    end else begin
      if (load) code <= code_in;

      if (tick) begin
        mode      <= next_mode;
        slot      <= next_slot;
        line_ptr  <= next_ptr;
        work      <= work_next;
        test_seen <= test;

        if (next_mode == TEST_IDLE) done <= 1'b0;
        if (mode == TEST_IDLE && next_mode == TRIAL) trial <= 3'(BITS - 1);
        if (read_end && trial != 3'd0) trial <= trial - 3'd1;
        if (search_end && test) begin
          code <= work_next;
          done <= 1'b1;
        end

        if (next_mode != TDI || mode != TDI) filled <= '0;
        else if (line_end && filled != 4'(ROWS - 1)) filled <= filled + 4'd1;
      end
    end
  end

  function automatic logic [4:0] cap_of(input logic [4:0] ptr, input logic [4:0] row);
    logic [5:0] index;
    index = {1'b0, ptr} + 6'(CAPS) - {1'b0, row};
    return (index >= 6'(CAPS)) ? 5'(index - 6'(CAPS)) : index[4:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel_norm      <= CAPS'(1);
      sel_swap      <= '0;
      clear         <= '1;
      samp_straight <= 1'b0;
      samp_cross    <= 1'b0;
      samp_zero     <= 1'b1;
      cb_enable     <= '0;
      cmfb_hold     <= 1'b1;
      line_start    <= 1'b0;
      read_valid    <= 1'b0;
    end else if (tick) begin
      sel_norm      <= '0;
      sel_swap      <= '0;
      clear         <= '0;
      samp_straight <= 1'b0;
      samp_cross    <= 1'b0;
      samp_zero     <= 1'b0;
      line_start    <= 1'b0;
      read_valid    <= 1'b0;
      cmfb_hold     <= 1'b0;
      cb_enable     <= code;

      case (next_mode)
        // every capacitor cleared, capacitor 0 keeps the loop closed with a zero sample
        LOCK, CLEAR: begin
          clear       <= '1;
          sel_norm[0] <= 1'b1;
          samp_zero   <= 1'b1;
          cmfb_hold   <= (next_mode == LOCK);
        end

        TDI: begin
          line_start <= (next_slot == 5'd0);
          clear[(next_ptr == 5'(CAPS - 1)) ? 5'd0 : next_ptr + 5'd1] <= 1'b1;
          if (next_slot == 5'(SLOTS - 1)) begin
            sel_norm[cap_of(next_ptr, 5'(ROWS - 1))] <= 1'b1;
            samp_zero  <= 1'b1;
            read_valid <= (filled == 4'(ROWS - 1));
          end else if (next_slot[0]) begin
            sel_swap[cap_of(next_ptr, next_slot)] <= 1'b1;
            samp_cross <= 1'b1;
          end else begin
            sel_norm[cap_of(next_ptr, next_slot)] <= 1'b1;
            samp_straight <= 1'b1;
          end
        end

        TEST_IDLE, TEST_DONE: begin
          sel_norm[0] <= 1'b1;
          samp_zero   <= 1'b1;
          cb_enable   <= (next_mode == TEST_DONE) ? work_next : code;
        end

        // slot 0 clears, slots 1 to 16 integrate rows 0 to 15, slot 17 reads.
        // With load held high a trial runs at code_in, for characterisation.
        TRIAL: begin
          cb_enable <= load ? code_in : work_next;
          if (next_slot == 5'd0) begin
            clear[0]    <= 1'b1;
            sel_norm[0] <= 1'b1;
            samp_zero   <= 1'b1;
          end else if (next_slot == 5'(TRIAL_SLOTS - 1)) begin
            sel_norm[0] <= 1'b1;
            samp_zero   <= 1'b1;
          end else if (next_slot[0]) begin
            sel_norm[0]   <= 1'b1;
            samp_straight <= 1'b1;
          end else begin
            sel_swap[0] <= 1'b1;
            samp_cross  <= 1'b1;
          end
        end

        default: begin
          clear       <= '1;
          sel_norm[0] <= 1'b1;
          samp_zero   <= 1'b1;
        end
      endcase
    end
  end

endmodule
