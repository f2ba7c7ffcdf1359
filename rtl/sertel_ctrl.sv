// SERTEL controller: start, lock detection, VREG's hold, trim search of the sensing tap M, floor search of the code
// N = 32 n + k, dither and 16-code averaging (the architecture, sections "Controller" and "Reference DLL start
// and lock"; the design review R1, R3, R7, R10, R12, R15, R18, R23, R25). rtl/README.md states every rule.
//
// The trim's bracket [M_LO, M_HI] (R12) is the module's one parameter pair, below: the only place to change it.
// spice/ctrl.spice (its MS bridges and port list) is generated from it (`make ctrl-spice`), and the benches read
// it from the instance.
//
// One clock, CLK (the 100 MHz bench clock). RST_N is asynchronous: it clears every register at once and is
// released through a two-flop synchroniser. EN, TRIM, LOAD, M_IN and NC_IN come from the radio's logic on CLK.
// EARLY (bbpd_m's flip-flop, clocked by the reference edge D) passes one flip-flop, which has one CLK period less
// the decision logic's delay to resolve; BBPD, WIN, FINE (the DLL's gear flops, clocked by TAP0) pass two.
// Every output is a flip-flop output, so the analog blocks see clean edges one clock-to-output after CLK rises.
// Only true selects leave the block (and DTHB, the dither's one line): the analog blocks make every complement
// with their own kit gates on VDD (R18, R23).

`timescale 1ns / 1ps

module sertel_ctrl #(
    // The trim's bracket: the sensing taps that lie within T/2 of the reference at N = 307 at every corner
    // (R12), and the only taps the sensing mux has. Provisional: the sensing line's designer sets the final pair.
    parameter int M_LO = 6,
    parameter int M_HI = 11
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        TRIM,
    input  logic [4:0]  M_IN,
    input  logic [12:0] NC_IN,
    input  logic        LOAD,
    input  logic        EARLY,
    input  logic        BBPD,
    input  logic        WIN,
    input  logic        FINE,
    output logic        VREG_EN,
    output logic        DLL_RST,
    output logic [8:0]  SE,
    output logic [7:0]  SO,
    output logic [9:0]  W,
    output logic [24:1] MS,
    output logic [1:0]  DTHB,
    output logic [8:0]  CODE,
    output logic        CODE_VALID,
    output logic [12:0] AVG,
    output logic        AVG_VALID,
    output logic [4:0]  M,
    output logic [12:0] NC,
    output logic        LOCKED,
    output logic        LOCK_FAIL
);

  // ---- Constants ----
  localparam logic [2:0] S_OFF = 3'd0;  // EN low
  localparam logic [2:0] S_DRST = 3'd1;  // DLL_RST high, 4 cycles
  localparam logic [2:0] S_ACQ = 3'd2;  // 4 blank cycles, then the lock detector
  localparam logic [2:0] S_RUN = 3'd3;  // LOCKED: trim search, conversions
  localparam logic [2:0] S_FAIL = 3'd4;  // LOCK_FAIL: 512 cycles without lock; left only by EN low

  localparam logic [1:0] R_IDLE = 2'd0;  // no tap to convert with (M = 0)
  localparam logic [1:0] R_MSRCH = 2'd1;  // trim: bisection of M against the reference at N_TRIM
  localparam logic [1:0] R_CONV = 2'd2;  // floor search of N, back to back

  localparam logic [8:0] N_TRIM = 9'd307;  // 60% of the period: n = 9, k = 19
  localparam logic [8:0] N_FIRST = 9'd256;  // first trial of a conversion: n = 8, k = 0
  // The trim's bisection runs on lo = M_LO - 1 (the tap precedes the reference, or "no tap") and hi = M_HI + 1
  // (does not precede, or past the bracket); its first trial (M_LO + M_HI) / 2 lies inside the bracket, and so does
  // every later one. M_HI - M_LO + 2 outcomes take at most 5 decisions (15 cycles) for any bracket in 1..24.
  localparam logic [4:0] M_BOT = 5'(M_LO - 1);  // lo at the start: no tap in the bracket precedes
  localparam logic [4:0] M_TOP = 5'(M_HI + 1);  // hi at the start: past the bracket
  localparam logic [4:0] M_FIRST = 5'((M_LO + M_HI) / 2);  // first trial of the trim
  localparam logic [8:0] LOCK_TIMEOUT = 9'd511;  // LOCK_FAIL at the 512th edge after DLL_RST rose
  // No search before VREG has settled: the first trial is set VREG_HOLD cycles after VREG_EN rose at the earliest.
  // VREG's mean over a clock period comes within 0.5 mV of its final value 241-661 ns after VREG_EN (vreg_start,
  // extracted core, five corners; 661 at ss), and row vreg_ready holds it against this hold.
  localparam logic [7:0] VREG_HOLD = 8'd80;

  // A bracket outside the line's 24 taps cannot be built.
  if (M_LO < 1 || M_HI > 24 || M_LO > M_HI) begin : g_bad_bracket
    $error("sertel_ctrl: the trim bracket [M_LO, M_HI] must lie inside taps 1..24");
  end

  // ---- Decoders for the analog selects ----
  // Code N = 32 n + k. n even: SE(n/2) passes TAP n, SO(n/2) passes TAP n+1, k units on the odd side.
  // n odd: SO((n-1)/2) passes TAP n, SE((n+1)/2) passes TAP n+1, 32-k units on the odd side.
  // Segmented interpolator: W[6:0] seven units of weight 4 (a thermometer), W7 and W8 weight 1, W9 weight 2.
  function automatic logic [8:0] dec_se(input logic [3:0] n);  // n = N[8:5]
    logic [3:0] idx;
    idx = {1'b0, n[3:1]} + {3'd0, n[0]};  // n even: n/2; n odd: (n+1)/2
    dec_se = 9'd1 << idx;
  endfunction

  function automatic logic [7:0] dec_so(input logic [2:0] nh);  // nh = N[8:6] = n/2 or (n-1)/2
    dec_so = 8'd1 << nh;
  endfunction

  function automatic logic [9:0] dec_w(input logic [5:0] nk);  // nk = {n[0], k} = N[5:0]
    logic [5:0] count;  // units of 1/32 on the odd side, 0..32
    logic [2:0] a;  // weight-4 units on, min(count / 4, 7)
    logic [2:0] b;  // small weight left, count - 4 a: 0..3, 4 only at count = 32
    logic [9:0] w;
    count = nk[5] ? 6'd32 - {1'b0, nk[4:0]} : {1'b0, nk[4:0]};
    a = count[5] ? 3'd7 : count[4:2];
    b = count[5] ? 3'd4 : {1'b0, count[1:0]};
    for (int i = 0; i < 7; i++) w[i] = (3'(i) < a);
    w[7] = (b != 3'd0);  // 1, 2, 3, 4
    w[8] = (b == 3'd2) || (b == 3'd4);  // 2 = 1 + 1, 4 = 1 + 1 + 2
    w[9] = b[2] | (b == 3'd3);  // 3 = 1 + 2
    dec_w = w;
  endfunction

  // Only the bracket's taps exist in the sensing mux: MS outside [M_LO, M_HI] stays 0.
  function automatic logic [24:1] dec_ms(input logic [4:0] tap);
    logic [24:1] ms;
    for (int i = 1; i <= 24; i++) ms[i] = (i >= M_LO) && (i <= M_HI) && (tap == 5'(i));
    dec_ms = ms;
  endfunction

  function automatic logic [4:0] popcount16(input logic [15:0] v);
    logic [4:0] s;
    s = 5'd0;
    for (int i = 0; i < 16; i++) s = s + {4'd0, v[i]};
    popcount16 = s;
  endfunction

  // ---- Reset: asynchronous assertion, synchronous release ----
  logic rst_a, rst_n;
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      rst_a <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      rst_a <= 1'b1;
      rst_n <= rst_a;
    end
  end

  // ---- Synchronisers for the asynchronous flags ----
  // EARLY comes from bbpd_m's own flip-flop: one flop here, read by the decision one edge later (rtl/README.md,
  // "One decision").
  logic early_s1, bbpd_s1, bbpd_s2, bbpd_s3, win_s1, win_s2, fine_s1, fine_s2;
  always_ff @(posedge CLK or negedge rst_n) begin
    if (!rst_n) begin
      {early_s1, bbpd_s1, bbpd_s2, bbpd_s3, win_s1, win_s2, fine_s1, fine_s2} <= '0;
    end else begin
      early_s1 <= EARLY;
      bbpd_s1  <= BBPD;
      bbpd_s2  <= bbpd_s1;
      bbpd_s3  <= bbpd_s2;  // previous synchronised sample, for alternations
      win_s1   <= WIN;
      win_s2   <= win_s1;
      fine_s1  <= FINE;
      fine_s2  <= fine_s1;
    end
  end

  // ---- State ----
  logic [2:0] st, st_d;
  logic [7:0] vcnt, vcnt_d;  // edges since VREG_EN rose, held at VREG_HOLD
  logic go, go_d;  // a search may run: locked, and VREG_HOLD cycles since VREG_EN rose
  logic [1:0] tcnt, tcnt_d;  // DLL_RST length, then blanking
  logic [8:0] fcnt, fcnt_d;  // cycles since DLL_RST rose, without lock
  logic [15:0] hist, hist_d;  // qualified BBPD alternations of the last 16 cycles
  logic [1:0] rs, rs_d;  // run sub-state
  logic mode_trim, mode_trim_d;  // TRIM as sampled when the search started
  logic store_pend, store_pend_d;  // trim running: store M and NC after its 16th code
  logic [1:0] ph, ph_d;  // cycle within a 3-cycle decision: 0, 1, 2 (decides)
  logic [3:0] bitpos, bitpos_d;  // bit of N under decision, 8 down to 0
  logic [8:0] nacc, nacc_d;  // bits of N kept so far
  logic [8:0] ncur, ncur_d;  // code applied to the reference path (SE, SO, W)
  logic [4:0] mlo, mlo_d, mhi, mhi_d;  // trim bracket: lo precedes (or M_LO - 1), hi does not (or M_HI + 1)
  logic [4:0] mcur, mcur_d;  // tap applied to the sensing line (MS), 0 = none
  logic [4:0] msel, msel_d;  // tap used by the conversions
  logic [3:0] ccnt, ccnt_d;  // code index within a 16-code group
  logic [12:0] sum, sum_d;  // running 16-code sum
  logic [1:0] dth, dth_d;
  logic load_q;
  logic [8:0] code_d;
  logic code_valid_d;
  logic [12:0] avg_d;
  logic avg_valid_d;
  logic [4:0] m_d;
  logic [12:0] nc_d;

  // LOAD is taken on its rising edge (sampled by CLK), with EN low or high; M_IN outside [M_LO, M_HI] (a tap the
  // sensing mux does not have, 0 included) is refused whole.
  logic load_rise, load_ok;
  assign load_rise = LOAD & ~load_q;
  assign load_ok   = load_rise & (M_IN >= 5'(M_LO)) & (M_IN <= 5'(M_HI));

  // Next-state values for the trim bracket and the conversion (used inside the case below).
  logic [4:0] lo_n, hi_n, mid_n;
  logic [5:0] span_n;
  logic [8:0] nacc_n;
  logic [12:0] sum_n;
  logic [3:0] ccnt_n;
  assign lo_n   = early_s1 ? mcur : mlo;  // EARLY = 1: the sensing edge precedes the reference: keep
  assign hi_n   = early_s1 ? mhi : mcur;
  assign span_n = {1'b0, hi_n} - {1'b0, lo_n};
  assign mid_n  = 5'(({1'b0, lo_n} + {1'b0, hi_n}) >> 1);
  assign nacc_n = early_s1 ? nacc : ncur;  // EARLY = 0: the reference edge precedes: keep the trial bit
  assign sum_n  = sum + {4'd0, nacc_n};
  assign ccnt_n = ccnt + 4'd1;
  logic decide;  // the decision's edge, third after the setting
  assign decide = (ph == 2'd2);
  logic vreg_ready;  // VREG_HOLD cycles or more since VREG_EN rose
  assign vreg_ready = (vcnt == VREG_HOLD);

  always_comb begin
    st_d = st;
    vcnt_d = (!EN) ? 8'd0 : (vreg_ready ? vcnt : vcnt + 8'd1);
    tcnt_d = tcnt;
    fcnt_d = fcnt;
    hist_d = hist;
    rs_d = rs;
    mode_trim_d = mode_trim;
    store_pend_d = store_pend;
    ph_d = ph;
    bitpos_d = bitpos;
    nacc_d = nacc;
    ncur_d = ncur;
    mlo_d = mlo;
    mhi_d = mhi;
    mcur_d = mcur;
    msel_d = msel;
    ccnt_d = ccnt;
    sum_d = sum;
    dth_d = dth;
    code_d = CODE;
    code_valid_d = 1'b0;
    avg_d = AVG;
    avg_valid_d = 1'b0;
    m_d = M;
    nc_d = NC;

    if (!EN) begin
      st_d = S_OFF;
    end else begin
      case (st)
        S_OFF: begin
          st_d   = S_DRST;
          tcnt_d = 2'd0;
          fcnt_d = 9'd0;
        end
        S_DRST: begin
          fcnt_d = fcnt + 9'd1;
          tcnt_d = tcnt + 2'd1;
          if (tcnt == 2'd3) st_d = S_ACQ;  // tcnt wraps to 0 for the blanking
        end
        S_ACQ: begin
          fcnt_d = fcnt + 9'd1;
          if (tcnt != 2'd3) begin
            tcnt_d = tcnt + 2'd1;
            hist_d = 16'd0;
          end else begin
            hist_d = (fine_s2 & win_s2) ? {hist[14:0], bbpd_s2 ^ bbpd_s3} : 16'd0;
          end
          if (tcnt == 2'd3 && popcount16(hist_d) >= 5'd4) begin
            st_d = S_RUN;
          end else if (fcnt == LOCK_TIMEOUT) begin
            st_d = S_FAIL;
          end
        end
        S_RUN: begin
          if (!win_s2) begin
            // Lost the window: drop LOCKED and restart the DLL from minimum delay.
            st_d   = S_DRST;
            tcnt_d = 2'd0;
            fcnt_d = 9'd0;
          end else begin
            case (rs)
              R_MSRCH: begin
                ph_d = decide ? 2'd0 : ph + 2'd1;
                if (decide) begin
                  mlo_d = lo_n;
                  mhi_d = hi_n;
                  if (span_n == 6'd1) begin
                    if (lo_n == M_BOT) begin
                      // No tap of the bracket precedes the reference: a failed trim stores M = 0 and NC = 0, then
                      // idles. (Every tap precedes: lo_n = M_HI, the bracket's top, a valid tap.)
                      m_d = 5'd0;
                      nc_d = 13'd0;
                      store_pend_d = 1'b0;
                      rs_d = R_IDLE;
                      mcur_d = 5'd0;
                      ncur_d = 9'd0;
                    end else begin
                      msel_d = lo_n;
                      mcur_d = lo_n;
                      rs_d = R_CONV;
                      bitpos_d = 4'd8;
                      nacc_d = 9'd0;
                      ncur_d = N_FIRST;
                    end
                  end else begin
                    mcur_d = mid_n;
                  end
                end
              end
              R_CONV: begin
                ph_d = decide ? 2'd0 : ph + 2'd1;
                if (decide) begin
                  if (bitpos == 4'd0) begin
                    code_d = nacc_n;
                    code_valid_d = 1'b1;
                    ccnt_d = ccnt_n;
                    dth_d = ccnt_n[3:2];
                    if (ccnt == 4'd15) begin
                      avg_d = sum_n;
                      avg_valid_d = 1'b1;
                      sum_d = 13'd0;
                      if (store_pend) begin
                        m_d = msel;
                        nc_d = sum_n;
                        store_pend_d = 1'b0;
                      end
                    end else begin
                      sum_d = sum_n;
                    end
                    bitpos_d = 4'd8;
                    nacc_d = 9'd0;
                    ncur_d = N_FIRST;
                  end else begin
                    bitpos_d = bitpos - 4'd1;
                    nacc_d = nacc_n;
                    ncur_d = nacc_n | (9'd1 << (bitpos - 4'd1));
                  end
                end
              end
              default: ;  // R_IDLE
            endcase
          end
        end
        default: ;  // S_FAIL: frozen until EN falls
      endcase
    end

    // A search runs only while locked with VREG settled. It (re)starts at the first such edge (lock found, or the
    // hold ended while locked), where TRIM changed while running, or where a LOAD is accepted while running.
    go_d = EN && (st_d == S_RUN) && vreg_ready;
    if (go_d && (!go || TRIM != mode_trim || load_ok)) begin
      mode_trim_d = TRIM;
      ph_d = 2'd0;
      ccnt_d = 4'd0;
      sum_d = 13'd0;
      dth_d = 2'd0;
      code_valid_d = 1'b0;
      avg_valid_d = 1'b0;
      m_d = M;  // a store due at this very edge is dropped: the search starts over
      nc_d = NC;
      if (TRIM) begin
        rs_d = R_MSRCH;
        store_pend_d = 1'b1;
        mlo_d = M_BOT;
        mhi_d = M_TOP;
        mcur_d = M_FIRST;
        ncur_d = N_TRIM;
      end else begin
        store_pend_d = 1'b0;
        msel_d = load_ok ? M_IN : M;
        if (msel_d == 5'd0) begin
          rs_d   = R_IDLE;
          mcur_d = 5'd0;
          ncur_d = 9'd0;
        end else begin
          rs_d = R_CONV;
          mcur_d = msel_d;
          bitpos_d = 4'd8;
          nacc_d = 9'd0;
          ncur_d = N_FIRST;
        end
      end
    end

    // Outside a search nothing is searched: reference at N = 0, no sensing tap, dither 0.
    if (!go_d) begin
      rs_d = R_IDLE;
      ph_d = 2'd0;
      mcur_d = 5'd0;
      ncur_d = 9'd0;
      dth_d = 2'd0;
      store_pend_d = 1'b0;
      code_valid_d = 1'b0;
      avg_valid_d = 1'b0;
      ccnt_d = 4'd0;
      sum_d = 13'd0;
    end
    if (st_d != S_ACQ) hist_d = 16'd0;

    // Fuse restore: with EN low or high; it takes precedence over a trim store at the same edge.
    if (load_ok) begin
      m_d  = M_IN;
      nc_d = NC_IN;
    end
  end

  always_ff @(posedge CLK or negedge rst_n) begin
    if (!rst_n) begin
      st <= S_OFF;
      vcnt <= 8'd0;
      go <= 1'b0;
      tcnt <= 2'd0;
      fcnt <= 9'd0;
      hist <= 16'd0;
      rs <= R_IDLE;
      mode_trim <= 1'b0;
      store_pend <= 1'b0;
      ph <= 2'd0;
      bitpos <= 4'd0;
      nacc <= 9'd0;
      ncur <= 9'd0;
      mlo <= 5'd0;
      mhi <= 5'd0;
      mcur <= 5'd0;
      msel <= 5'd0;
      ccnt <= 4'd0;
      sum <= 13'd0;
      dth <= 2'd0;
      load_q <= 1'b0;
      VREG_EN <= 1'b0;
      DLL_RST <= 1'b0;
      SE <= 9'd1;
      SO <= 8'd1;
      W <= 10'd0;
      MS <= 24'd0;
      DTHB <= 2'b11;
      CODE <= 9'd0;
      CODE_VALID <= 1'b0;
      AVG <= 13'd0;
      AVG_VALID <= 1'b0;
      M <= 5'd0;
      NC <= 13'd0;
      LOCKED <= 1'b0;
      LOCK_FAIL <= 1'b0;
    end else begin
      st <= st_d;
      vcnt <= vcnt_d;
      go <= go_d;
      tcnt <= tcnt_d;
      fcnt <= fcnt_d;
      hist <= hist_d;
      rs <= rs_d;
      mode_trim <= mode_trim_d;
      store_pend <= store_pend_d;
      ph <= ph_d;
      bitpos <= bitpos_d;
      nacc <= nacc_d;
      ncur <= ncur_d;
      mlo <= mlo_d;
      mhi <= mhi_d;
      mcur <= mcur_d;
      msel <= msel_d;
      ccnt <= ccnt_d;
      sum <= sum_d;
      dth <= dth_d;
      load_q <= LOAD;
      VREG_EN <= EN;
      DLL_RST <= (st_d == S_DRST);
      SE <= dec_se(ncur_d[8:5]);
      SO <= dec_so(ncur_d[8:6]);
      W <= dec_w(ncur_d[5:0]);
      MS <= dec_ms(mcur_d);
      DTHB <= ~dth_d;
      CODE <= code_d;
      CODE_VALID <= code_valid_d;
      AVG <= avg_d;
      AVG_VALID <= avg_valid_d;
      M <= m_d;
      NC <= nc_d;
      LOCKED <= (st_d == S_RUN);
      LOCK_FAIL <= (st_d == S_FAIL);
    end
  end

endmodule
