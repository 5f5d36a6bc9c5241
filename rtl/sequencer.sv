// ==============================================================================
// sequencer.sv  column readout frame and test sequencer, 1.2 V logic
// ==============================================================================
// start and test are sampled on the rising clock edge and must be synchronous
// to clk. ready comes from the tester at any time and passes a two-flop
// synchroniser. INTEG and N_READS stay parameters because d_cosim cannot
// override them (the image is built with iverilog -P).
//
// d_cosim sees one input vector din = {ready, test, start, rst_n, clk} and one
// output vector dout = {strobe, inj_level[2:0], done, inj_tg, inj_rst, inj_sel,
// rst, sel, shr, shs, az, bias_fast, pd}. A d_cosim instance lists the bits
// MSB first.

`timescale 1ns / 1ps

// ==============================================================================
// Core
// ==============================================================================
module sequencer_core #(
    parameter int WAKE_COLD = 100,  // first frame after reset, 10 us
    parameter int WAKE_WARM = 10,   // later frames, 1 us
    parameter int INTEG     = 20,   // integration, 2 us
    parameter int N_READS   = 1000  // test mode, reads a level
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       test,
    input  logic       ready,
    output logic       pd,
    output logic       bias_fast,
    output logic       az,
    output logic       shs,
    output logic       shr,
    output logic       sel,
    output logic       rst,
    output logic       inj_sel,
    output logic       inj_rst,
    output logic       inj_tg,
    output logic       done,
    output logic [2:0] inj_level,
    output logic       strobe
);

  // ----------------------------------------------------------------------------
  // Read timing, cycles from the start of a read
  // ----------------------------------------------------------------------------
  // Dependent edges are derived from each other, one clock apart or more.
  // az closes again on the deselect edge, so the amplifier sits in auto-zero
  // between reads instead of railing. That edge is safe because shr opened
  // one clock earlier and the reset sample is already held.
  localparam int READ       = 50;           // row time, 5 us
  localparam int AZ_OFF     = 10;           // az opens
  localparam int SHS_ON     = AZ_OFF + 1;   // signal sample closes
  localparam int SHS_OFF    = SHS_ON + 3;   // signal sample taken
  localparam int TG_OFF     = SHS_OFF + 1;  // inj_tg opens after shs
  localparam int RST_ON     = TG_OFF + 1;   // rst, inj_rst close after inj_tg
  localparam int SHR_ON     = 22;           // reset sample closes, 1.2 us to forget the last read
  localparam int SHR_OFF    = SHS_OFF + 20; // reset sample taken, 2 us after the signal
  localparam int SEL_OFF    = SHR_OFF + 1;  // row deselected
  localparam int AZ_ON      = SEL_OFF;      // az closes until the next AZ_OFF
  localparam int INJRST_OFF = READ - 1;     // inj_rst opens, cycle j-1

  // Integration timing, cycles from the global reset release. shs and shr
  // close together while az holds aout at its auto-zero level, so Cs and Cr
  // start the row read from that level whatever the read or power-down
  // before left on them. They open 1.3 us before the row read.
  localparam int PRE_ON     = 2;            // Cs and Cr precharge closes
  localparam int PRE_OFF    = 7;            // and opens

  // bias_fast opens 3 cycles before the wake ends, so the kick of the bypass
  // switch on vbn has settled before the wake window closes
  localparam int FAST_TAIL  = 3;

  // The tester drops ready within 2 cycles of a level change and the
  // synchroniser adds 2, so ready is ignored for the first GUARD cycles.
  localparam int GUARD      = 4;
  localparam int LEVELS     = 8;
  localparam int RW         = $clog2(N_READS + 1);  // read counter width

  localparam int CMAX1 = (WAKE_COLD > WAKE_WARM) ? WAKE_COLD : WAKE_WARM;
  localparam int CMAX2 = (INTEG > READ) ? INTEG : READ;
  localparam int CMAX  = (CMAX1 > CMAX2) ? CMAX1 : CMAX2;  // longest phase
  localparam int CW    = $clog2(CMAX + 1);                // counter width

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------
  typedef enum logic [2:0] {
    S_IDLE  = 3'd0,
    S_WAKE  = 3'd1,
    S_INTEG = 3'd2,
    S_ROW   = 3'd3,
    S_INJ   = 3'd4,
    S_WAIT  = 3'd5,   // test mode, level set, waits for ready
    S_OPEN  = 3'd6    // test mode, inj_rst open before a read
  } state_t;

  state_t          state, state_d;
  logic   [CW-1:0] cnt, cnt_d;
  logic            cold, cold_d;
  logic            done_d;
  logic   [CW-1:0] wake_last;
  logic            test_run, test_run_d;
  logic   [2:0]    level_d;
  logic   [RW-1:0] reads, reads_d;           // reads done at this level
  logic            ready_meta, ready_sync;

  assign wake_last = cold ? CW'(WAKE_COLD - 1) : CW'(WAKE_WARM - 1);

  // ----------------------------------------------------------------------------
  // Next state
  // ----------------------------------------------------------------------------
  always_comb begin
    state_d    = state;
    cnt_d      = cnt + CW'(1);
    cold_d     = cold;
    done_d     = done;
    test_run_d = test_run;
    level_d    = inj_level;
    reads_d    = reads;
    case (state)
      S_IDLE: begin
        cnt_d = '0;
        if (start) begin
          state_d    = S_WAKE;
          done_d     = 1'b0;
          test_run_d = test;
          reads_d    = '0;
        end
      end
      S_WAKE: begin
        if (cnt == wake_last) begin
          state_d = S_INTEG;
          cnt_d   = '0;
          cold_d  = 1'b0;
          level_d = '0;
          if (test_run) begin
            state_d = S_WAIT;
          end
        end
      end
      S_INTEG: begin
        if (cnt == CW'(INTEG - 1)) begin
          state_d = S_ROW;
          cnt_d   = '0;
        end
      end
      S_ROW: begin
        if (cnt == CW'(READ - 1)) begin
          state_d = S_INJ;
          cnt_d   = '0;
        end
      end
      S_INJ: begin
        if (cnt == CW'(READ - 1)) begin
          cnt_d = '0;
          if (!test_run) begin
            state_d = S_IDLE;
            done_d  = 1'b1;
          end else if (reads != RW'(N_READS - 1)) begin
            state_d = S_OPEN;
            reads_d = reads + RW'(1);
          end else if (inj_level != 3'(LEVELS - 1)) begin
            state_d = S_WAIT;
            reads_d = '0;
            level_d = inj_level + 3'd1;
          end else begin
            state_d = S_IDLE;
            reads_d = '0;
            level_d = '0;
            done_d  = 1'b1;
          end
        end
      end
      // The wait count stops at GUARD, so a slow tester cannot wrap it.
      S_WAIT: begin
        if (cnt < CW'(GUARD)) begin
          cnt_d = cnt + CW'(1);
        end else begin
          cnt_d = cnt;
          if (ready_sync) begin
            state_d = S_OPEN;
            cnt_d   = '0;
          end
        end
      end
      S_OPEN: begin
        state_d = S_INJ;
        cnt_d   = '0;
      end
      default: begin
        state_d = S_IDLE;
        cnt_d   = '0;
      end
    endcase
  end

  // ----------------------------------------------------------------------------
  // Output decode of the next state
  // ----------------------------------------------------------------------------
  // Registered below, so each output changes on the edge that enters its
  // cycle.
  logic pd_d, fast_d, az_d, shs_d, shr_d, sel_d, rst_d, isel_d, irst_d, tg_d;
  logic strobe_d;

  always_comb begin
    pd_d     = 1'b1;
    fast_d   = 1'b0;
    az_d     = 1'b1;
    shs_d    = 1'b0;
    shr_d    = 1'b0;
    sel_d    = 1'b0;
    rst_d    = 1'b1;
    isel_d   = 1'b0;
    irst_d   = 1'b0;
    tg_d     = 1'b0;
    strobe_d = 1'b0;
    case (state_d)
      S_IDLE: ;  // power-down values above
      S_WAKE: begin
        pd_d   = 1'b0;
        fast_d = (cnt_d < wake_last - CW'(FAST_TAIL - 1));
        irst_d = 1'b1;
      end
      S_INTEG: begin
        pd_d    = 1'b0;
        rst_d   = 1'b0;
        irst_d  = 1'b1;
        shs_d   = (cnt_d >= CW'(PRE_ON)) && (cnt_d < CW'(PRE_OFF));
        shr_d   = shs_d;
      end
      S_ROW: begin
        pd_d    = 1'b0;
        sel_d   = (cnt_d < CW'(SEL_OFF));
        az_d    = (cnt_d < CW'(AZ_OFF)) || (cnt_d >= CW'(AZ_ON));
        shs_d   = (cnt_d >= CW'(SHS_ON)) && (cnt_d < CW'(SHS_OFF));
        rst_d   = (cnt_d >= CW'(RST_ON));
        shr_d   = (cnt_d >= CW'(SHR_ON)) && (cnt_d < CW'(SHR_OFF));
        irst_d  = (cnt_d < CW'(INJRST_OFF));
      end
      S_INJ: begin
        pd_d     = 1'b0;
        isel_d   = (cnt_d < CW'(SEL_OFF));
        tg_d     = (cnt_d < CW'(TG_OFF));
        az_d     = (cnt_d < CW'(AZ_OFF)) || (cnt_d >= CW'(AZ_ON));
        shs_d    = (cnt_d >= CW'(SHS_ON)) && (cnt_d < CW'(SHS_OFF));
        irst_d   = (cnt_d >= CW'(RST_ON));
        shr_d    = (cnt_d >= CW'(SHR_ON)) && (cnt_d < CW'(SHR_OFF));
        strobe_d = test_run_d && (cnt_d >= CW'(SEL_OFF));  // CDS output held
      end
      S_WAIT: begin
        pd_d   = 1'b0;
        irst_d = 1'b1;
      end
      S_OPEN: begin
        pd_d   = 1'b0;
      end
      default: ;
    endcase
  end

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_IDLE;
      cnt        <= '0;
      cold       <= 1'b1;
      done       <= 1'b0;
      pd         <= 1'b1;
      bias_fast  <= 1'b0;
      az         <= 1'b1;
      shs        <= 1'b0;
      shr        <= 1'b0;
      sel        <= 1'b0;
      rst        <= 1'b1;
      inj_sel    <= 1'b0;
      inj_rst    <= 1'b0;
      inj_tg     <= 1'b0;
      inj_level  <= '0;
      strobe     <= 1'b0;
      test_run   <= 1'b0;
      reads      <= '0;
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      state      <= state_d;
      cnt        <= cnt_d;
      cold       <= cold_d;
      done       <= done_d;
      pd         <= pd_d;
      bias_fast  <= fast_d;
      az         <= az_d;
      shs        <= shs_d;
      shr        <= shr_d;
      sel        <= sel_d;
      rst        <= rst_d;
      inj_sel    <= isel_d;
      inj_rst    <= irst_d;
      inj_tg     <= tg_d;
      inj_level  <= level_d;
      strobe     <= strobe_d;
      test_run   <= test_run_d;
      reads      <= reads_d;
      ready_meta <= ready;
      ready_sync <= ready_meta;
    end
  end

endmodule

// ==============================================================================
// d_cosim wrapper
// ==============================================================================
module sequencer #(
    parameter int N_READS = 1000
) (
    input  logic [4:0]  din,   // {ready, test, start, rst_n, clk}
    output logic [14:0] dout   // bit order in the file header
);

  sequencer_core #(
      .N_READS(N_READS)
  ) u_core (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .start    (din[2]),
      .test     (din[3]),
      .ready    (din[4]),
      .pd       (dout[0]),
      .bias_fast(dout[1]),
      .az       (dout[2]),
      .shs      (dout[3]),
      .shr      (dout[4]),
      .sel      (dout[5]),
      .rst      (dout[6]),
      .inj_sel  (dout[7]),
      .inj_rst  (dout[8]),
      .inj_tg   (dout[9]),
      .done     (dout[10]),
      .inj_level(dout[13:11]),
      .strobe   (dout[14])
  );

endmodule
