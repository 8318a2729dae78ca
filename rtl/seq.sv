`timescale 1ns/1ps
// seq: test sequencer of lagoon_dsm (architecture.md "Sequencer", design-review DR-7).
//
// Cycle n is the clock period that starts at rising edge n; edge 1 is the first rising edge after
// rst_n is released. clk is ph2: at its rising edge the latched decision dout is stable, and every
// output but sel changes there only, so a tester reads them half a cycle later (start of phase 1).
//
// Timeline with test_en high from reset (64-cycle windows; 4096-cycle windows in brackets):
//   cycles   1..16   irst high: 16 edges after rst_n's release (DR-7; 2 synchroniser edges + 14);
//                    sel = 11 (minus half) from cycle 3, so window 1's own 2-cycle irst is the
//                    last two of these (cycles 15..16)
//   cycles  17..20   settling, irst low, not counted
//   cycles  21..84   window 1 counts dout sampled at the edge that starts each cycle  [21..4116]
//   cycles  85..86   irst, sel = 01 (shorted); count 1 shifts out in cycles 85..97   [4117..4129]
//   cycles  87..90   settling; cycles 91..154 window 2 counts                       [4123..8218]
//   cycles 155..156  irst, sel = 10 (plus half); count 2 shifts in cycles 155..167   [8219..8231]
//   cycles 157..160  settling; cycles 161..224 window 3 counts                      [8225..12320]
//   cycles 225..237  count 3 shifts out (sel stays 10, irst low)                    [12321..12333]
//   from cycle 238   done, sel = 00                                                 [12334]
// 237 cycles is the shortest legal test from reset: 16 post-reset edges + 4 settling + 64 +
// 2 x (2 + 4 + 64) + 13 bits; only window 1's irst can overlap the post-reset irst.
// Test entry later (test_en seen high by the synchroniser at edge e): irst and sel = 11 at e and
// e+1, settling e+2..e+5, counting from e+6; entry seen in the last edge of the post-reset irst
// stretches it so that window 1 still gets 2 irst cycles. test_en low aborts (seen two edges later):
// irst = 0, sdo = sdv = done = 0, and a new test starts when it is seen high again; sel is gated
// by test_en itself, so it is 00 whenever test_en is low (at once, not two edges later).
// Counts are 13 bits and saturate at 8191 (unreachable with 4096-cycle windows; the bench forces it).
module seq (
  input  logic       clk,       // cycle clock (ph2 from clkgen)
  input  logic       rst_n,     // asynchronous assert, synchronous release
  input  logic       test_en,   // asynchronous to clk: two-flop synchroniser
  input  logic       win_long,  // 0: 64-cycle windows, 1: 4096; synchronised, held from test entry
  input  logic       dout,      // latched loop decision, stable at the rising edge
  output logic [1:0] sel,       // input mux: 00 external, 01 shorted, 10 plus half, 11 minus half;
                                //   gated by test_en: 00 whenever test_en is low
  output logic       irst,      // integrator reset
  output logic       sdo,       // serial counts, MSB first
  output logic       sdv,       // sdo carries a count bit (13 cycles a count)
  output logic       done       // the three counts are out
);

  localparam int CW         = 13;   // count width
  localparam int POST_EDGES = 14;   // post-reset irst after the 2-edge synchroniser: 16 edges (DR-7)
  localparam int IRST_CYC   = 2;    // irst before each window
  localparam int SETTLE_CYC = 4;    // cycles after irst that are not counted
  localparam int N_SHORT    = 64;
  localparam int N_LONG     = 4096;

  typedef enum logic [2:0] {
    S_POST,    // post-reset irst; may carry window 1's irst when test_en is high
    S_IDLE,    // external input, waiting for test_en
    S_IRST,    // window irst, 2 cycles
    S_SETTLE,  // 4 cycles
    S_COUNT,   // 64 or 4096 cycles
    S_TAIL,    // the third count shifts out
    S_DONE     // until test_en goes low
  } state_t;

  // Reset release and input synchronisers: cleared asynchronously by rst_n.
  logic rs1, rs2, te1, te2, wl1, wl2;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rs1 <= 1'b0; rs2 <= 1'b0;
      te1 <= 1'b0; te2 <= 1'b0;
      wl1 <= 1'b0; wl2 <= 1'b0;
    end else begin
      rs1 <= 1'b1;     rs2 <= rs1;
      te1 <= test_en;  te2 <= te1;
      wl1 <= win_long; wl2 <= wl1;
    end
  end
  wire rst_i = rs2;   // internal reset: asserts with rst_n, releases on the second edge after it
  wire ten   = te2;

  state_t      state, state_d;
  logic [11:0] cyc, cyc_d;       // cycles spent in the state (POST, IRST, SETTLE, COUNT)
  logic [1:0]  win, win_d;       // window: 0 minus half, 1 shorted, 2 plus half
  logic        wl, wl_d;         // window length of this test
  logic [1:0]  ent, ent_d;       // POST: irst cycles with window 1 selected (at least 2)
  logic [CW-1:0] cnt, cnt_d;     // ones in the window
  logic [CW-2:0] sh, sh_d;       // bits of the count still to shift, MSB first
  logic [3:0]  left, left_d;     // bits still to shift
  logic [1:0]  sel_q, sel_d;    // the window's selection, before the test_en gate
  logic        irst_d, sdo_d, sdv_d, done_d;

  function automatic logic [1:0] win_sel(input logic [1:0] w);
    case (w)
      2'd0:    win_sel = 2'b11;   // minus half
      2'd1:    win_sel = 2'b01;   // shorted
      default: win_sel = 2'b10;   // plus half
    endcase
  endfunction

  logic count_last, load;
  logic [CW-1:0] cnt_inc;
  assign count_last = wl ? (cyc == 12'(N_LONG - 1)) : (cyc == 12'(N_SHORT - 1));
  assign cnt_inc    = (&cnt) ? cnt : cnt + CW'(dout);   // saturate, never wrap

  always_comb begin
    state_d = state;
    cyc_d   = cyc;
    win_d   = win;
    wl_d    = wl;
    ent_d   = ent;
    cnt_d   = cnt;
    sel_d   = sel_q;
    irst_d  = 1'b0;
    done_d  = 1'b0;
    load    = 1'b0;

    case (state)
      S_POST: begin
        irst_d = 1'b1;
        if (cyc != 12'(POST_EDGES)) cyc_d = cyc + 12'd1;
        if (ten) begin
          sel_d = win_sel(2'd0);
          win_d = 2'd0;
          if (ent != 2'(IRST_CYC)) ent_d = ent + 2'd1;
        end else begin
          sel_d = 2'b00;
          ent_d = 2'd0;
        end
        if (cyc == 12'(POST_EDGES) && (!ten || ent == 2'(IRST_CYC))) begin
          irst_d  = 1'b0;
          cyc_d   = 12'd0;
          wl_d    = wl2;                    // window length held for the whole test
          if (ten) state_d = S_SETTLE;
          else     state_d = S_IDLE;
        end
      end
      S_IDLE: begin
        sel_d = 2'b00;
        if (ten) begin
          state_d = S_IRST;
          win_d   = 2'd0;
          wl_d    = wl2;
          sel_d   = win_sel(2'd0);
          irst_d  = 1'b1;
          cyc_d   = 12'd0;
        end
      end
      S_IRST: begin
        irst_d = 1'b1;
        cyc_d  = cyc + 12'd1;
        if (cyc == 12'(IRST_CYC - 1)) begin
          irst_d  = 1'b0;
          cyc_d   = 12'd0;
          state_d = S_SETTLE;
        end
      end
      S_SETTLE: begin
        cyc_d = cyc + 12'd1;
        if (cyc == 12'(SETTLE_CYC - 1)) begin
          cyc_d   = 12'd0;
          cnt_d   = CW'(dout);             // first counted cycle starts at this edge
          state_d = S_COUNT;
        end
      end
      S_COUNT: begin
        cyc_d = cyc + 12'd1;
        cnt_d = cnt_inc;
        if (count_last) begin
          load  = 1'b1;                     // window over: its count starts shifting at this edge
          cnt_d = cnt;
          cyc_d = 12'd0;
          if (win == 2'd2) begin
            state_d = S_TAIL;
          end else begin
            win_d   = win + 2'd1;
            sel_d   = win_sel(win + 2'd1);
            irst_d  = 1'b1;
            state_d = S_IRST;
          end
        end
      end
      S_TAIL: begin
        if (left == 4'd0) begin
          state_d = S_DONE;
          sel_d   = 2'b00;
          done_d  = 1'b1;
        end
      end
      S_DONE: begin
        sel_d  = 2'b00;
        done_d = 1'b1;
      end
      default: begin
        state_d = S_IDLE;
        sel_d   = 2'b00;
      end
    endcase

    // test_en low aborts everything but the post-reset irst.
    if (!ten && state != S_POST) begin
      state_d = S_IDLE;
      sel_d   = 2'b00;
      irst_d  = 1'b0;
      done_d  = 1'b0;
      load    = 1'b0;
      cyc_d   = 12'd0;
      cnt_d   = '0;
    end
  end

  // Serial output: sdv frames exactly the 13 bits of each count.
  logic          cnt_msb, sh_msb;
  logic [CW-2:0] cnt_low, sh_next;
  assign cnt_msb = cnt[CW-1];
  assign cnt_low = cnt[CW-2:0];
  assign sh_msb  = sh[CW-2];
  assign sh_next = {sh[CW-3:0], 1'b0};

  always_comb begin
    sh_d   = sh;
    left_d = left;
    sdo_d  = 1'b0;
    sdv_d  = 1'b0;
    if (!ten) begin
      sh_d   = '0;
      left_d = 4'd0;
    end else if (load) begin
      sdo_d  = cnt_msb;
      sh_d   = cnt_low;
      left_d = 4'(CW - 1);
      sdv_d  = 1'b1;
    end else if (left != 4'd0) begin
      sdo_d  = sh_msb;
      sh_d   = sh_next;
      left_d = left - 4'd1;
      sdv_d  = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_i) begin
    if (!rst_i) begin
      state <= S_POST;
      cyc   <= '0;
      win   <= '0;
      wl    <= 1'b0;
      ent   <= '0;
      cnt   <= '0;
      sh    <= '0;
      left  <= '0;
      sel_q <= 2'b00;
      irst  <= 1'b1;
      sdo   <= 1'b0;
      sdv   <= 1'b0;
      done  <= 1'b0;
    end else begin
      state <= state_d;
      cyc   <= cyc_d;
      win   <= win_d;
      wl    <= wl_d;
      ent   <= ent_d;
      cnt   <= cnt_d;
      sh    <= sh_d;
      left  <= left_d;
      sel_q <= sel_d;
      irst  <= irst_d;
      sdo   <= sdo_d;
      sdv   <= sdv_d;
      done  <= done_d;
    end
  end

  // The input mux goes back to the external input as soon as test_en falls; it rises only with
  // sel_q, at a clock edge two edges after test_en is seen high.
  assign sel = sel_q & {2{test_en}};

endmodule
