// pll_ctrl: the controller of ebepll (sequencer, band search, lock on phase, watchdogs, drift
// tracking, registers). Synthesisable SystemVerilog, sky130hd.
//
// Clocks: clk = clk_ref2 (reference / 2, 75-78 MHz); fb_clk = fb_div2 (output / 64, 75-78 MHz at
// lock). Every output is a flop in the clk domain. The fb_clk domain (Gray counter, watchdog) resets
// asynchronously and releases on its own clock. lk, vhi, vlo come from the analog side and pass two
// flops each.
//
// Sequencer (STATUS.state):
//   0 RESET   en = 0; waits for CTRL.enable
//   1 START   en = 1, preset = 1, pfd_en = 0, band = 8; windows of 256 clk cycles until one counts
//             within +-25 % of 256 (192..320); after 8 windows FAIL, cause "no clock"
//   2 SEARCH  4-bit binary search, MSB first, at vpreset (each window after SETTLE cycles); then a
//             fifth window on the neighbour of the result, keeping the code of smaller |error|
//             (design review R4); code sense: the frequency FALLS as the code rises
//   3 CLOSE   preset = 0, pfd_en = 1
//   4 ACQUIRE lock after 64 consecutive clean cycles (lk clean, vhi and vlo low); FAIL, cause
//             "no lock", if none within T_ACQ cycles (>= 20 us at 78.125 MHz); at the end codes 0
//             and 15 this is what decides reach (R4)
//   5 LOCKED  lock = 1. Loss: 4 unclean cycles in 16, or a 256-cycle window with |count error| >= 2
//             (R5); LOL sticky; with auto_relock a new search from START, else ACQUIRE on the same
//             code. Drift tracking (R12): vhi held TRK_HOLD cycles steps the code down by one (a
//             higher band), vlo steps it up; TRK_HOLDOFF cycles between steps; at an end code the
//             step is refused and BAND.track_end set. Each step raises boost (the pump at twice
//             its current) for TRK_BOOST cycles, while the loop pulls the step in
//   6 FAIL    cal_fail = 1, loop open (preset = 1, pfd_en = 0) until restart or enable low
//
// Count (R4, R7): a free-running 12-bit Gray counter on fb_clk, through a two-flop synchroniser to
// clk, read at each window's ends; a window is 256 clk cycles, so the count is 8 f_out / f_ref: 256
// at lock, one count = f_ref / 8 of output frequency (19.5 MHz at 156.25 MHz). A window that counts
// nothing outside START is FAIL, "no clock" (never a hang).
//
// Watchdog (R6, case S2): an fb_clk-domain counter, cleared by each synchronised toggle of a clk
// flop, raises ref_lost_f after WD_LIMIT fb_clk cycles without one. It clears, asynchronously, the
// lock flop and the lock qualification (LOCKED flag, clean-cycle count, unclean history, acquisition
// timer); their release is synchronised to clk, so a returning reference finds the sequencer in
// ACQUIRE and lock rises only after 64 new clean cycles. REF_LOST is sticky.
//
// Register map (reg_* synchronous to clk; a write takes effect at the clk edge where reg_we is high;
// reg_rdata is a flop: it shows the register at reg_addr one cycle after the address):
//   0x0 CTRL      RW  [0] enable (1)  [1] auto_relock (1)  [2] band override enable (0)
//                     [3] restart (write 1: back to RESET and a new start; reads 0)
//                     [4] tracking enable (1)                         (reset value in brackets)
//   0x1 BAND_OVR  RW  [3:0] code used, without a search, while CTRL[2] is set (8)
//   0x2 CP_TRIM   RW  [2:0] the pump's balance trim, to cp_trim (4, the nominal code)
//   0x3 STATUS    R   [0] lock  [1] cal_fail  [2] cause of cal_fail (1 no clock, 0 no lock)
//                     [3] lol sticky (W1C)  [4] ref_lost sticky (W1C)  [7:5] state
//   0x4 BAND      R   [3:0] current code  [4] track_end (tracking ran out at an end code)
//   0x5 ERR       R   [7:0] last window's count error, count - 256, signed, saturated to -128..127
//   others        R   0
module pll_ctrl #(
    parameter int WIN         = 256,   // window, clk cycles (expected count 256 at lock)
    parameter int SETTLE      = 24,    // clk cycles from a code change to its search window (0.3 us)
    parameter int START_TRIES = 8,     // START windows before FAIL, "no clock"
    parameter int T_ACQ       = 1563,  // ACQUIRE time-out, clk cycles (20.0 us at 78.125 MHz)
    parameter int LOCK_N      = 64,    // consecutive clean cycles to lock
    parameter int WD_LIMIT    = 8,     // fb_clk cycles without a clk toggle: reference lost
    parameter int TRK_HOLD    = 32,    // clk cycles vhi (vlo) must hold for a tracking step
    parameter int TRK_HOLDOFF = 256,   // clk cycles after a step before the next one
    parameter int TRK_BOOST   = 128    // clk cycles of the pump's boost from a step (1.6-1.7 us)
    // Tracking counts, from the plant (benches/logic/step_hit.py: model/plant.py alone on the
    // synthetic tt tables with Kvco 140-290 MHz/V and band steps 55-65 MHz; model, not silicon):
    // after a code step vctrl settles to 10 mV in 0.37-0.74 us and moves 0.2-0.4 V away from the
    // threshold it left, never reaching the other one (0.50 V after a step from 1.20 V: lowest 0.64 V).
    // TRK_HOLDOFF = 256 cycles (3.3-3.4 us) is over four such settlings, so no step follows a
    // transient; it still tracks drift up to a band step per 3.7 us (~16 MHz/us, ~7 K/us at
    // -2.3 MHz/K), far above any die's heating. TRK_HOLD = 32 cycles (0.41-0.43 us) is 21 times the
    // time constant of the pump's kicks on vctrl (R1 C1 C2 / (C1 + C2) = 19 ns), so a pump pulse
    // never steps the code, and costs 8 mV of vctrl at the bench's fastest drift (3.8 MHz/us).
    // A code step is a frequency step the loop answers with a phase error peaking near
    // step / (wn e), wn ~ sqrt(Icp Kvco): at slow, -40 to 125 C, it reached the lock detector's clean
    // window (846 ps, docs/notes/model-temp-hold-slow.md). Twice the pump's current while the step
    // is pulled in takes the peak to ~530 ps there (model/plant.py on that run's tables, model). The
    // peak comes 0.2-0.5 us after the step and vctrl settles within ~0.7 us at the normal current:
    // TRK_BOOST = 128 cycles holds the boost past both, and ends it well inside the hold-off.
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       lk,
    input  logic       vhi,
    input  logic       vlo,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       en,
    output logic [3:0] band,
    output logic       preset,
    output logic       pfd_en,
    output logic [2:0] cp_trim,
    output logic       boost,
    output logic       lock,
    output logic       cal_fail
);

  localparam logic [2:0] ST_RESET = 3'd0, ST_START = 3'd1, ST_SEARCH = 3'd2, ST_CLOSE = 3'd3,
                         ST_LOOP = 3'd4, ST_FAIL = 3'd6;   // ST_LOOP reads 4 (ACQUIRE) or 5 (LOCKED)
  localparam int EXPECT = 256;
  localparam logic [11:0] START_LO = 12'd192, START_HI = 12'd320;   // +-25 % of 256

  // ------------------------------------------------------------------ resets
  // clk domain: asserted with rst_n, released two clk edges later
  logic [1:0] rc;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rc <= 2'b00;
    else        rc <= {rc[0], 1'b1};
  wire rst_c_n = rc[1];

  // fb_clk domain: the same on fb_clk (held in reset while the oscillator is not running)
  logic [1:0] rf;
  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) rf <= 2'b00;
    else        rf <= {rf[0], 1'b1};
  wire rst_f_n = rf[1];

  // ------------------------------------------------------------------ fb_clk domain
  // free-running binary counter and its Gray code, both flops: the Gray register changes one bit
  // a count, so a sample taken across its edge is off by at most one
  logic [11:0] bin_f, gray_f;
  wire  [11:0] bin_f_next = bin_f + 12'd1;
  always_ff @(posedge fb_clk or negedge rst_f_n)
    if (!rst_f_n) begin
      bin_f  <= '0;
      gray_f <= '0;
    end else begin
      bin_f  <= bin_f_next;
      gray_f <= bin_f_next ^ (bin_f_next >> 1);
    end

  // watchdog: clk toggles a flop every cycle; fb_clk synchronises it and counts its own cycles since
  // the last toggle
  logic tog_c;
  logic [2:0] tog_f;
  logic [3:0] wd_cnt;
  logic ref_lost_f;
  always_ff @(posedge fb_clk or negedge rst_f_n)
    if (!rst_f_n) begin
      tog_f      <= '0;
      wd_cnt     <= '0;
      ref_lost_f <= 1'b0;
    end else begin
      tog_f <= {tog_f[1:0], tog_c};
      if (tog_f[2] != tog_f[1])   wd_cnt <= '0;
      else if (wd_cnt != 4'd15)   wd_cnt <= wd_cnt + 4'd1;
      ref_lost_f <= (tog_f[2] == tog_f[1]) && (wd_cnt >= 4'(WD_LIMIT - 1));
    end

  // ------------------------------------------------------------------ crossings into clk
  // qualification clear: asserted at once by reset or by the watchdog, released on clk
  wire q_arst_n = rst_n & ~ref_lost_f;
  logic [1:0] qc;
  always_ff @(posedge clk or negedge q_arst_n)
    if (!q_arst_n) qc <= 2'b00;
    else           qc <= {qc[0], 1'b1};
  wire qual_clr_n = qc[1];

  always_ff @(posedge clk or negedge rst_c_n)
    if (!rst_c_n) tog_c <= 1'b0;
    else          tog_c <= ~tog_c;

  // analog inputs and the watchdog flag: two flops each
  logic [1:0] lk_s, vhi_s, vlo_s, wd_s;
  always_ff @(posedge clk or negedge rst_c_n)
    if (!rst_c_n) begin
      lk_s  <= '0;
      vhi_s <= '0;
      vlo_s <= '0;
      wd_s  <= '0;
    end else begin
      lk_s  <= {lk_s[0], lk};
      vhi_s <= {vhi_s[0], vhi};
      vlo_s <= {vlo_s[0], vlo};
      wd_s  <= {wd_s[0], ref_lost_f};
    end
  wire lk_c = lk_s[1], vhi_c = vhi_s[1], vlo_c = vlo_s[1], wd_c = wd_s[1];

  // the Gray count, two flops, then binary
  logic [11:0] g1, g2, gbin;
  always_ff @(posedge clk or negedge rst_c_n)
    if (!rst_c_n) begin
      g1 <= '0;
      g2 <= '0;
    end else begin
      g1 <= gray_f;
      g2 <= g1;
    end
  for (genvar i = 0; i < 12; i++) begin : g_bin
    assign gbin[i] = ^g2[11:i];     // Gray to binary: each bit the parity of the bits above it
  end

  // ------------------------------------------------------------------ count windows
  logic        win_go;              // from the sequencer: start a window now
  logic        win_run, win_done;
  logic [8:0]  win_left;
  logic [11:0] win_from, win_count;
  always_ff @(posedge clk or negedge rst_c_n)
    if (!rst_c_n) begin
      win_run   <= 1'b0;
      win_done  <= 1'b0;
      win_left  <= '0;
      win_from  <= '0;
      win_count <= '0;
    end else begin
      win_done <= 1'b0;
      if (win_go) begin
        win_run  <= 1'b1;
        win_left <= 9'(WIN - 1);
        win_from <= gbin;
      end else if (win_run) begin
        if (win_left == 9'd0) begin
          win_run   <= 1'b0;
          win_done  <= 1'b1;
          win_count <= gbin - win_from;
        end else begin
          win_left <= win_left - 9'd1;
        end
      end
    end
  wire signed [12:0] win_err = $signed({1'b0, win_count}) - 13'sd256;
  wire        [12:0] win_abs = win_err[12] ? 13'(-win_err) : 13'(win_err);
  wire               win_zero = (win_count == 12'd0);

  // ------------------------------------------------------------------ registers
  logic       c_enable, c_auto, c_ovr, c_track, restart;
  logic [3:0] band_ovr;
  logic [2:0] trim;
  logic       lol_sticky, rl_sticky;
  logic       w1c_lol, w1c_rl;
  wire wr_ctrl   = reg_we && reg_addr == 4'h0;
  wire wr_status = reg_we && reg_addr == 4'h3;
  assign w1c_lol = wr_status && reg_wdata[3];
  assign w1c_rl  = wr_status && reg_wdata[4];
  always_ff @(posedge clk or negedge rst_c_n)
    if (!rst_c_n) begin
      c_enable <= 1'b1;
      c_auto   <= 1'b1;
      c_ovr    <= 1'b0;
      c_track  <= 1'b1;
      restart  <= 1'b0;
      band_ovr <= 4'd8;
      trim     <= 3'd4;
    end else begin
      restart <= wr_ctrl && reg_wdata[3];
      if (wr_ctrl) begin
        c_enable <= reg_wdata[0];
        c_auto   <= reg_wdata[1];
        c_ovr    <= reg_wdata[2];
        c_track  <= reg_wdata[4];
      end
      if (reg_we && reg_addr == 4'h1) band_ovr <= reg_wdata[3:0];
      if (reg_we && reg_addr == 4'h2) trim <= reg_wdata[2:0];
    end

  // ------------------------------------------------------------------ lock qualification
  // cleared asynchronously by the watchdog (qual_clr_n): the LOCKED flag, the lock output, the
  // clean-cycle count, the unclean history and the acquisition timer
  logic        qual;                 // LOCKED (in ST_LOOP)
  logic [6:0]  clean_n;
  logic [15:0] unclean_h;
  logic [10:0] acq_t;
  logic        in_loop;
  logic        lose;                 // from the sequencer: leave LOCKED
  logic        qual_set;
  wire   clean_now = lk_c & ~vhi_c & ~vlo_c;
  logic [4:0] unclean_sum;
  always_comb begin
    unclean_sum = '0;
    for (int i = 0; i < 16; i++) unclean_sum = unclean_sum + 5'(unclean_h[i]);
  end
  assign qual_set = in_loop && !qual && (clean_n == 7'(LOCK_N - 1)) && clean_now;
  always_ff @(posedge clk or negedge qual_clr_n)
    if (!qual_clr_n) begin
      qual      <= 1'b0;
      lock      <= 1'b0;
      clean_n   <= '0;
      unclean_h <= '0;
      acq_t     <= '0;
    end else if (!in_loop || lose) begin
      qual      <= 1'b0;
      lock      <= 1'b0;
      clean_n   <= '0;
      unclean_h <= '0;
      acq_t     <= '0;
    end else if (!qual) begin
      clean_n   <= clean_now ? clean_n + 7'd1 : 7'd0;
      unclean_h <= '0;
      if (acq_t != 11'h7ff) acq_t <= acq_t + 11'd1;
      if (qual_set) begin
        qual <= 1'b1;
        lock <= 1'b1;
      end
    end else begin
      unclean_h <= {unclean_h[14:0], ~lk_c};
      acq_t     <= '0;
    end
  wire acq_timeout = (acq_t >= 11'(T_ACQ));
  wire lost_phase  = (unclean_sum >= 5'd4);

  // ------------------------------------------------------------------ sequencer
  logic [2:0]  st;
  logic [3:0]  code;           // the code on band
  logic [3:0]  sar, trial;     // search: result so far, code under test
  logic [2:0]  step;           // search: 0..3 the bits 3..0, 4 the fifth window
  logic [8:0]  wait_n;         // settling count before a search window
  logic        waiting;
  logic [3:0]  tries;
  logic [3:0]  known_c, nb_c;  // after four windows: the code measured last, its neighbour
  logic [12:0] known_abs;
  logic        cause;
  logic        rl_seen;        // the watchdog flag seen on clk (a reference returned)
  logic [5:0]  trk_n;
  logic        trk_up;         // the request held: 1 vhi (code down), 0 vlo (code up)
  logic [9:0]  trk_off;
  logic [7:0]  boost_n;        // boost cycles left
  logic        trk_end;
  logic [7:0]  err_r;

  assign in_loop = (st == ST_LOOP);
  wire [3:0] nsar = (win_err > 13'sd0) ? trial : sar;   // the search's result with this window
  assign lose    = in_loop && qual && (lost_phase || (win_done && win_abs >= 13'd2));

  always_ff @(posedge clk or negedge rst_c_n)
    if (!rst_c_n) begin
      st        <= ST_RESET;
      code      <= 4'd8;
      sar       <= '0;
      trial     <= 4'd8;
      step      <= '0;
      wait_n    <= '0;
      waiting   <= 1'b0;
      tries     <= '0;
      known_c   <= '0;
      nb_c      <= '0;
      known_abs <= '0;
      cause     <= 1'b0;
      cal_fail  <= 1'b0;
      en        <= 1'b0;
      preset    <= 1'b0;
      pfd_en    <= 1'b0;
      band      <= 4'd8;
      cp_trim   <= 3'd4;
      win_go    <= 1'b0;
      lol_sticky <= 1'b0;
      rl_sticky <= 1'b0;
      rl_seen   <= 1'b0;
      trk_n     <= '0;
      trk_up    <= 1'b0;
      trk_off   <= '0;
      boost_n   <= '0;
      boost     <= 1'b0;
      trk_end   <= 1'b0;
      err_r     <= '0;
    end else begin
      win_go  <= 1'b0;
      cp_trim <= trim;
      band    <= code;
      rl_seen <= wd_c;
      if (win_done)
        err_r <= (win_err > 13'sd127) ? 8'sd127 : (win_err < -13'sd128) ? -8'sd128 : win_err[7:0];
      // sticky bits: a write of 1 clears, an event sets (the event wins)
      if (w1c_lol) lol_sticky <= 1'b0;
      if (w1c_rl)  rl_sticky  <= 1'b0;
      if (wd_c)    rl_sticky  <= 1'b1;
      if (lose)    lol_sticky <= 1'b1;
      if (trk_off != '0) trk_off <= trk_off - 10'd1;
      // boost only while the loop runs locked on a tracked code; anything else ends it at once
      if (boost_n != '0) boost_n <= boost_n - 8'd1;
      if (!(st == ST_LOOP && qual)) boost_n <= '0;
      boost <= (boost_n != '0) && (st == ST_LOOP) && qual;

      if (!c_enable || restart) begin
        st       <= ST_RESET;
        en       <= 1'b0;
        preset   <= 1'b0;
        pfd_en   <= 1'b0;
        cal_fail <= 1'b0;
        cause    <= 1'b0;
        code     <= 4'd8;
        trk_end  <= 1'b0;
      end else begin
        case (st)
          ST_RESET: begin
            st     <= ST_START;
            en     <= 1'b1;
            preset <= 1'b1;
            pfd_en <= 1'b0;
            code   <= 4'd8;
            tries  <= '0;
            win_go <= 1'b1;
          end

          ST_START: begin
            if (win_done) begin
              if (win_count >= START_LO && win_count <= START_HI) begin
                if (c_ovr) begin
                  code <= band_ovr;
                  st   <= ST_CLOSE;
                end else begin
                  st      <= ST_SEARCH;
                  sar     <= '0;
                  step    <= '0;
                  trial   <= 4'd8;
                  code    <= 4'd8;
                  waiting <= 1'b1;
                  wait_n  <= 9'(SETTLE);
                end
              end else if (tries == 4'(START_TRIES - 1)) begin
                st       <= ST_FAIL;
                cause    <= 1'b1;
                cal_fail <= 1'b1;
              end else begin
                tries  <= tries + 4'd1;
                win_go <= 1'b1;
              end
            end
          end

          ST_SEARCH: begin
            if (waiting) begin
              if (wait_n == '0) begin
                waiting <= 1'b0;
                win_go  <= 1'b1;
              end else begin
                wait_n <= wait_n - 9'd1;
              end
            end else if (win_done) begin
              if (win_zero) begin
                st       <= ST_FAIL;
                cause    <= 1'b1;
                cal_fail <= 1'b1;
              end else if (step != 3'd4) begin
                // binary search: too fast (count above 256) needs a higher code, so keep the bit
                sar <= nsar;
                if (step == 3'd3) begin
                  // the pair {c, c + 1} straddles the target; one of them was just measured
                  if (win_err > 13'sd0) begin
                    known_c   <= trial;
                    known_abs <= win_abs;
                    nb_c      <= trial + 4'd1;
                    if (trial == 4'd15) begin
                      code <= 4'd15;                // no code beyond: an end code, decided closed
                      st   <= ST_CLOSE;
                    end else begin
                      step    <= 3'd4;
                      trial   <= trial + 4'd1;
                      code    <= trial + 4'd1;
                      waiting <= 1'b1;
                      wait_n  <= 9'(SETTLE);
                    end
                  end else begin
                    known_c   <= trial;
                    known_abs <= win_abs;
                    nb_c      <= trial - 4'd1;
                    step      <= 3'd4;
                    trial     <= trial - 4'd1;
                    code      <= trial - 4'd1;
                    waiting   <= 1'b1;
                    wait_n    <= 9'(SETTLE);
                  end
                end else begin
                  step    <= step + 3'd1;
                  trial   <= nsar | (4'd4 >> step);
                  code    <= nsar | (4'd4 >> step);
                  waiting <= 1'b1;
                  wait_n  <= 9'(SETTLE);
                end
              end else begin
                // fifth window on the neighbour: keep the code of the smaller |error|
                code <= (win_abs < known_abs) ? nb_c : known_c;
                st   <= ST_CLOSE;
              end
            end
            if (rl_seen) begin                   // the reference stopped during the search
              st     <= ST_START;
              code   <= 4'd8;
              tries  <= '0;
              win_go <= 1'b1;
            end
          end

          ST_CLOSE: begin
            preset  <= 1'b0;
            pfd_en  <= 1'b1;
            st      <= ST_LOOP;
            win_go  <= 1'b1;
            trk_n   <= '0;
            trk_off <= 10'(TRK_HOLDOFF);
            trk_end <= 1'b0;
          end

          ST_LOOP: begin
            if (win_done) win_go <= 1'b1;         // windows back to back
            if (qual_set) win_go <= 1'b1;         // LOCKED judges windows that start in it
            if (win_done && win_zero) begin
              st       <= ST_FAIL;
              cause    <= 1'b1;
              cal_fail <= 1'b1;
              preset   <= 1'b1;
              pfd_en   <= 1'b0;
            end else if (lose && c_auto) begin
              st     <= ST_START;               // a new search
              preset <= 1'b1;
              pfd_en <= 1'b0;
              code   <= 4'd8;
              tries  <= '0;
              win_go <= 1'b1;
            end else if (!qual && acq_timeout) begin
              st       <= ST_FAIL;
              cause    <= 1'b0;
              cal_fail <= 1'b1;
              preset   <= 1'b1;
              pfd_en   <= 1'b0;
            end else if (qual && c_track && !c_ovr) begin
              // drift tracking: one step of the code per held request, then a hold-off
              if (vhi_c == vlo_c) begin
                trk_n <= '0;
              end else if (trk_up != vhi_c) begin
                trk_up <= vhi_c;
                trk_n  <= '0;
              end else if (trk_n != 6'(TRK_HOLD)) begin
                trk_n <= trk_n + 6'd1;
              end else if (trk_off == '0) begin
                trk_n   <= '0;
                trk_off <= 10'(TRK_HOLDOFF);
                if (vhi_c) begin
                  if (code == 4'd0) trk_end <= 1'b1;
                  else begin code <= code - 4'd1; trk_end <= 1'b0; boost_n <= 8'(TRK_BOOST); end
                end else begin
                  if (code == 4'd15) trk_end <= 1'b1;
                  else begin code <= code + 4'd1; trk_end <= 1'b0; boost_n <= 8'(TRK_BOOST); end
                end
              end
            end
            if (c_ovr) code <= band_ovr;
          end

          ST_FAIL: begin
            preset <= 1'b1;
            pfd_en <= 1'b0;
          end

          default: st <= ST_RESET;
        endcase
      end
    end

  // ------------------------------------------------------------------ read-back
  wire [2:0] st_code = (st == ST_LOOP && qual) ? 3'd5 : st;
  always_ff @(posedge clk or negedge rst_c_n)
    if (!rst_c_n) reg_rdata <= '0;
    else
      case (reg_addr)
        4'h0:    reg_rdata <= {3'b000, c_track, 1'b0, c_ovr, c_auto, c_enable};
        4'h1:    reg_rdata <= {4'h0, band_ovr};
        4'h2:    reg_rdata <= {5'h00, trim};
        4'h3:    reg_rdata <= {st_code, rl_sticky, lol_sticky, cause, cal_fail, lock};
        4'h4:    reg_rdata <= {3'b000, trk_end, band};
        4'h5:    reg_rdata <= err_r;
        default: reg_rdata <= '0;
      endcase

endmodule
