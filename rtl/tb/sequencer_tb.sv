// ==============================================================================
// sequencer_tb.sv  self-checking sequencer testbench with reset test
// ==============================================================================
// Inputs are driven 25 ns after a rising edge and outputs are sampled at the
// falling edge. The tester's ready moves at random instants, but never on a
// rising edge, so the bench and the synchroniser always see the same sample.

`timescale 1ns / 1ps

// ==============================================================================
// Shared timing and types
// ==============================================================================
package sequencer_tb_pkg;

  // read timing, cycles from the start of a read
  localparam int READ      = 50;
  localparam int AZ_OFF    = 10;
  localparam int SHS_ON    = 11;
  localparam int SHS_OFF   = 14;
  localparam int TG_OFF    = 15;
  localparam int RST_ON    = 16;
  localparam int SHR_ON    = 22;
  localparam int SHR_OFF   = 34;
  localparam int SEL_OFF   = 35;
  localparam int AZ_ON     = 35;

  // Cs and Cr precharge, cycles from the global reset release
  localparam int PRE_ON    = 2;
  localparam int PRE_OFF   = 7;

  // wake and test mode
  localparam int FAST_TAIL = 3;
  localparam int GUARD     = 4;
  localparam int LEVELS    = 8;

  // bit order of the wrapper's dout
  typedef struct packed {
    logic       strobe;
    logic [2:0] inj_level;
    logic       done;
    logic       inj_tg;
    logic       inj_rst;
    logic       inj_sel;
    logic       rst;
    logic       sel;
    logic       shr;
    logic       shs;
    logic       az;
    logic       bias_fast;
    logic       pd;
  } outputs_t;

  typedef enum logic [1:0] {
    TESTER_LATE,   // ready 15 us after each level change
    TESTER_STUCK,  // ready held at 1
    TESTER_QUICK   // ready dropped for a few cycles after each change
  } tester_t;

  typedef enum logic [3:0] {
    P_RESET, P_IDLE, P_WAKE, P_INTEG, P_ROW, P_INJ, P_WAIT, P_OPEN, P_READ
  } phase_t;

  function automatic outputs_t reset_value();
    outputs_t v;
    v     = '0;
    v.pd  = 1'b1;
    v.az  = 1'b1;
    v.rst = 1'b1;
    return v;
  endfunction

  function automatic string bit_name(int index);
    case (index)
      0:       return "pd";
      1:       return "bias_fast";
      2:       return "az";
      3:       return "shs";
      4:       return "shr";
      5:       return "sel";
      6:       return "rst";
      7:       return "inj_sel";
      8:       return "inj_rst";
      9:       return "inj_tg";
      10:      return "done";
      default: return "strobe";
    endcase
  endfunction

endpackage

// ==============================================================================
// Reference model and tester of one lane
// ==============================================================================
module sequencer_model
  import sequencer_tb_pkg::*;
#(
    parameter int N_READS   = 3,
    parameter int WAKE_COLD = 100,
    parameter int WAKE_WARM = 10,
    parameter int INTEG     = 20,
    parameter int SEED      = 1
) (
    input  logic     clk,
    input  logic     rst_n,
    input  logic     start,
    input  logic     test,
    input  tester_t  tester,
    output logic     ready,
    output outputs_t expected
);

  phase_t     phase      = P_RESET;
  int         level      = 0;
  int         read       = 0;
  int         step       = 0;
  logic       busy       = 1'b0;
  logic       run_test   = 1'b0;
  logic       cold       = 1'b1;
  logic       done_now   = 1'b0;
  logic       reset_seen = 1'b0;
  logic [2:0] ready_seen = '0;
  integer     seed       = SEED;
  event       level_change;

  initial begin
    ready    = 1'b0;
    expected = 'x;
  end

  function automatic int pick(int low, int high);
    return low + int'({1'b0, $random(seed)} % (high - low + 1));
  endfunction

  // ----------------------------------------------------------------------------
  // Expected outputs of one cycle
  // ----------------------------------------------------------------------------
  function automatic outputs_t idle_value(logic done_flag);
    outputs_t v;
    v      = reset_value();
    v.done = done_flag;
    return v;
  endfunction

  function automatic outputs_t wake_value(int cycle, int length);
    outputs_t v;
    v           = '0;
    v.az        = 1'b1;
    v.rst       = 1'b1;
    v.inj_rst   = 1'b1;
    v.bias_fast = cycle < length - FAST_TAIL;
    return v;
  endfunction

  function automatic outputs_t integration_value(int c);
    outputs_t v;
    v         = '0;
    v.az      = 1'b1;
    v.inj_rst = 1'b1;
    v.shs     = c >= PRE_ON && c < PRE_OFF;
    v.shr     = v.shs;
    return v;
  endfunction

  function automatic outputs_t row_value(int c);
    outputs_t v;
    v         = '0;
    v.sel     = c < SEL_OFF;
    v.az      = c < AZ_OFF || c >= AZ_ON;
    v.shs     = c >= SHS_ON && c < SHS_OFF;
    v.rst     = c >= RST_ON;
    v.shr     = c >= SHR_ON && c < SHR_OFF;
    v.inj_rst = c < READ - 1;
    return v;
  endfunction

  function automatic outputs_t injection_value(int c, int step_level, logic counted);
    outputs_t v;
    v           = '0;
    v.inj_sel   = c < SEL_OFF;
    v.inj_tg    = c < TG_OFF;
    v.az        = c < AZ_OFF || c >= AZ_ON;
    v.shs       = c >= SHS_ON && c < SHS_OFF;
    v.inj_rst   = c >= RST_ON;
    v.shr       = c >= SHR_ON && c < SHR_OFF;
    v.rst       = 1'b1;
    v.inj_level = step_level;
    v.strobe    = counted && c >= SEL_OFF;
    return v;
  endfunction

  function automatic outputs_t wait_value(int step_level);
    outputs_t v;
    v           = '0;
    v.az        = 1'b1;
    v.rst       = 1'b1;
    v.inj_rst   = 1'b1;
    v.inj_level = step_level;
    return v;
  endfunction

  function automatic outputs_t opening_value(int step_level);
    outputs_t v;
    v           = wait_value(step_level);
    v.inj_rst   = 1'b0;
    return v;
  endfunction

  // ----------------------------------------------------------------------------
  // Phases
  // ----------------------------------------------------------------------------
  // The read patterns are tabulated once, because Icarus spends more time in
  // a function call than in the whole sequencer.
  outputs_t row_table  [READ];
  outputs_t read_table [READ];

  initial
    for (int c = 0; c < READ; c++) begin
      row_table[c]  = row_value(c);
      read_table[c] = injection_value(c, 0, 1'b0);
    end

  // ready_seen[2] is ready at the edge two before this one, which is what the
  // sequencer acts on through its two-flop synchroniser.
  task next_edge;
    begin
      @(posedge clk);
      ready_seen = {ready_seen[1:0], ready};
    end
  endtask

  task wake;
    int length;
    begin
      length = cold ? WAKE_COLD : WAKE_WARM;
      phase  = P_WAKE;
      for (int i = 0; i < length; i++) begin
        if (i > 0) next_edge();
        step     = i;
        expected = wake_value(i, length);
      end
      cold = 1'b0;
    end
  endtask

  task frame_run;
    begin
      phase = P_INTEG;
      for (int i = 0; i < INTEG; i++) begin
        next_edge();
        step     = i;
        expected = integration_value(i);
      end
      phase = P_ROW;
      for (int c = 0; c < READ; c++) begin
        next_edge();
        step     = c;
        expected = row_table[c];
      end
      phase = P_INJ;
      for (int c = 0; c < READ; c++) begin
        next_edge();
        step     = c;
        expected = read_table[c];
      end
    end
  endtask

  task test_run;
    begin
      for (level = 0; level < LEVELS; level++) begin
        next_edge();
        phase    = P_WAIT;
        read     = 0;
        step     = 0;
        expected = wait_value(level);
        ->level_change;

        forever begin
          next_edge();
          step++;
          if (step > GUARD && ready_seen[2] === 1'b1) break;
        end

        for (read = 0; read < N_READS; read++) begin
          if (read > 0) next_edge();
          phase    = P_OPEN;
          step     = 0;
          expected = opening_value(level);
          for (int c = 0; c < READ; c++) begin
            next_edge();
            phase              = P_READ;
            step               = c;
            expected           = read_table[c];
            expected.inj_level = level;
            expected.strobe    = c >= SEL_OFF;
          end
        end
      end
    end
  endtask

  // ----------------------------------------------------------------------------
  // Runs
  // ----------------------------------------------------------------------------
  always begin : life
    wait (reset_seen && rst_n === 1'b1);
    forever begin
      next_edge();
      if (start === 1'b1) begin
        busy     = 1'b1;
        done_now = 1'b0;
        run_test = test === 1'b1;
        level    = 0;
        read     = 0;
        if (run_test) ready <= #(pick(1, 40)) tester != TESTER_LATE;
        wake();
        if (run_test) test_run();
        else frame_run();
        next_edge();
        done_now = 1'b1;
        busy     = 1'b0;
        run_test = 1'b0;
      end
      phase    = P_IDLE;
      step     = 0;
      expected = idle_value(done_now);
    end
  end

  always @(negedge rst_n) begin
    disable life;
    disable answer;
    reset_seen = 1'b1;
    busy       = 1'b0;
    run_test   = 1'b0;
    cold       = 1'b1;
    done_now   = 1'b0;
    phase      = P_RESET;
    step       = 0;
    expected   = reset_value();
  end

  // ----------------------------------------------------------------------------
  // Tester
  // ----------------------------------------------------------------------------
  // The level changes on a rising edge, so every delay below keeps ready off
  // the following edges. A late tester drops ready within 2 cycles and raises
  // it 15 us after the change. A quick one drops it just before the second
  // edge and raises it a few cycles later.
  always @(level_change) begin : answer
    int drop, rise;
    case (tester)
      TESTER_LATE: begin
        drop = pick(1, 190);
        if (drop == 100) drop = 101;
        rise = 15000 + pick(1, 99);
        #(drop) ready = 1'b0;
        #(rise - drop) ready = 1'b1;
      end
      TESTER_QUICK: begin
        rise = 100 * pick(3, 8) - 5;
        #195 ready = 1'b0;
        #(rise - 195) ready = 1'b1;
      end
      default: ready = 1'b1;
    endcase
  end

  // ready toggles at random outside test runs, where it must be ignored
  always begin : noise
    int wait_ns;
    wait_ns = pick(3, 400);
    if (($time + wait_ns) % 100 == 50) wait_ns++;
    #(wait_ns);
    if (!run_test) ready = ~ready;
  end

endmodule

// ==============================================================================
// Output monitor of one sequencer
// ==============================================================================
module sequencer_monitor
  import sequencer_tb_pkg::*;
#(
    parameter       NAME      = "sequencer",
    parameter int   N_READS   = 3,
    parameter int   WAKE_COLD = 100,
    parameter int   WAKE_WARM = 10,
    parameter int   INTEG     = 20
) (
    input logic     clk,
    input logic     rst_n,
    input logic     test,
    input logic     ready,
    input outputs_t seen,
    input outputs_t expected
);

  localparam int HISTORY = 1024;

  int       cycle      = 0;
  logic     ready_at   [HISTORY];
  logic     test_at    = 1'b0;
  logic     reset_seen = 1'b0;
  logic     armed      = 1'b0;
  logic     have_last  = 1'b0;
  outputs_t last;

  logic     cold        = 1'b1;
  logic     in_run      = 1'b0;
  logic     run_test    = 1'b0;
  int       pd_fall     = 0;
  int       wake_length = 0;
  int       level_start = 0;
  int       strobes     = 0;
  int       row_reads   = 0;
  int       inj_reads   = 0;
  int       precharges  = 0;
  int       read_start  = 0;
  int       shs_rise    = 0;
  int       shs_fall    = 0;
  int       shr_rise    = 0;
  int       shr_fall    = 0;
  int       strobe_rise = 0;

  task automatic fail(input string signal, input string expected_text, input string seen_text);
    sequencer_tb.failure(NAME, cycle, signal, expected_text, seen_text);
  endtask

  function automatic string cycle_text(int at);
    return $sformatf("at cycle %0d", at);
  endfunction

  // ----------------------------------------------------------------------------
  // Edge bookkeeping
  // ----------------------------------------------------------------------------
  always @(posedge clk) begin
    cycle++;
    ready_at[cycle % HISTORY] = ready;
    test_at = test;
    if (reset_seen && rst_n === 1'b1) armed = 1'b1;
  end

  // ----------------------------------------------------------------------------
  // Reset
  // ----------------------------------------------------------------------------
  always @(negedge rst_n) begin
    outputs_t want;
    reset_seen = 1'b1;
    have_last  = 1'b0;
    in_run     = 1'b0;
    run_test   = 1'b0;
    cold       = 1'b1;
    #1;
    want = reset_value();
    for (int i = 0; i < 11; i++)
      if (seen[i] !== want[i]) fail(bit_name(i), $sformatf("%b after rst_n asserted", want[i]), $sformatf("%b", seen[i]));
    if (seen.inj_level !== 3'd0) fail("inj_level", "0 after rst_n asserted", $sformatf("%b", seen.inj_level));
    if (seen.strobe !== 1'b0) fail("strobe", "0 after rst_n asserted", $sformatf("%b", seen.strobe));
  end

  // ----------------------------------------------------------------------------
  // Unknown outputs
  // ----------------------------------------------------------------------------
  always @(seen)
    if (armed && $isunknown(seen)) fail("outputs", "never X or Z after reset", $sformatf("%b", seen));

  // ----------------------------------------------------------------------------
  // Every cycle, reference model and timing rules
  // ----------------------------------------------------------------------------
  always @(negedge clk) begin
    if (reset_seen) begin
      if (seen !== expected) compare();
      if (armed && $isunknown(seen)) fail("outputs", "never X or Z after reset", $sformatf("%b", seen));
      if (rst_n === 1'b1) begin
        if (have_last && !$isunknown(seen) && !$isunknown(last)) begin
          if (seen != last) rules(last, seen);
          else held(seen);
        end
        last      = seen;
        have_last = 1'b1;
      end else begin
        have_last = 1'b0;
      end
    end
  end

  task compare;
    for (int i = 0; i < 11; i++)
      if (seen[i] !== expected[i]) fail(bit_name(i), $sformatf("%b", expected[i]), $sformatf("%b", seen[i]));
    if (seen.inj_level !== expected.inj_level)
      fail("inj_level", $sformatf("%0d", expected.inj_level), $sformatf("%0d", seen.inj_level));
    if (seen.strobe !== expected.strobe)
      fail("strobe", $sformatf("%b", expected.strobe), $sformatf("%b", seen.strobe));
  endtask

  // checks that do not wait for an output to change
  task held;
    input outputs_t o;
    begin
      if (in_run && !run_test && cycle == pd_fall + wake_length && o.rst)
        fail("rst", $sformatf("released after a wake of %0d cycles", wake_length), "closed");
      if (o.bias_fast && in_run && cycle >= pd_fall + wake_length - FAST_TAIL)
        fail("bias_fast", $sformatf("open %0d cycles before the wake ends", FAST_TAIL), "closed");
      if (!o.az && !o.sel && !o.inj_sel) fail("az", "closed whenever no read is in progress", "open");
    end
  endtask

  task rules;
    input outputs_t p, o;
    int   n;
    logic deselect;
    logic in_read;
    begin
    n       = cycle;
    in_read = o.sel || o.inj_sel || p.sel || p.inj_sel;
    held(o);

    // run start and end
    if (p.pd && !o.pd) begin
      in_run      = 1'b1;
      run_test    = test_at;
      pd_fall     = n;
      wake_length = cold ? WAKE_COLD : WAKE_WARM;
      cold        = 1'b0;
      level_start = n + wake_length;
      strobes     = 0;
      row_reads   = 0;
      inj_reads   = 0;
      precharges  = 0;
      if (o.done) fail("done", "0 from the start of a run", "1");
      if (!o.bias_fast) fail("bias_fast", "closed with the pd release", "open");
    end
    if (!p.pd && o.pd) begin
      if (!o.done) fail("done", "1 as pd is asserted at the end of a run", "0");
      if (in_run && run_test) begin
        if (p.inj_level != 3'd7) fail("inj_level", "7 in the last read of a test run", $sformatf("%0d", p.inj_level));
        if (strobes != N_READS)
          fail("strobe", $sformatf("%0d pulses at level 7", N_READS), $sformatf("%0d", strobes));
      end
      if (in_run && !run_test && (row_reads != 1 || inj_reads != 1))
        fail("sel, inj_sel", "one row read, then one injection read",
             $sformatf("%0d row reads, %0d injection reads", row_reads, inj_reads));
      if (in_run && !run_test && precharges != 1)
        fail("shs, shr", "one precharge in a frame", $sformatf("%0d", precharges));
      in_run = 1'b0;
    end
    if (o.done && !p.done && !(o.pd && !p.pd)) fail("done", "rising only as pd is asserted", "rising");
    if (!o.done && p.done && !(p.pd && !o.pd)) fail("done", "falling only as pd is released", "falling");

    // power-down
    if (o.pd && (!o.az || !o.rst || o.bias_fast || o.shs || o.shr || o.sel || o.inj_sel || o.inj_rst ||
                 o.inj_tg || o.inj_level != 3'd0 || o.strobe))
      fail("outputs", "pd, az, rst closed and every other switch open in power-down", $sformatf("%b", o));

    // wake and bias_fast
    if (o.bias_fast && !p.bias_fast && !(p.pd && !o.pd)) fail("bias_fast", "closing only with the pd release", "closing");
    if (p.bias_fast && !o.bias_fast && n != pd_fall + wake_length - FAST_TAIL)
      fail("bias_fast", $sformatf("open %0d cycles before the wake ends, %s", FAST_TAIL,
           cycle_text(pd_fall + wake_length - FAST_TAIL)), "open");

    // pixel reset held
    if (!o.rst && (!in_run || run_test)) fail("rst", "closed outside a frame's integration and row read", "open");
    if (in_run && !run_test && p.rst && !o.rst && n != pd_fall + wake_length)
      fail("rst", $sformatf("released after a wake of %0d cycles", wake_length),
           $sformatf("released after %0d cycles", n - pd_fall));

    // reads in order
    if (o.sel && o.inj_sel) fail("sel, inj_sel", "never both closed", "both closed");
    if (o.sel && !p.sel) begin
      if (!in_run || run_test) fail("sel", "open outside a frame's row read", "closed");
      else if (row_reads != 0 || inj_reads != 0) fail("sel", "one row read, ahead of the injection read", "another row read");
      else if (n != pd_fall + wake_length + INTEG)
        fail("sel", $sformatf("row read after an integration of %0d cycles", INTEG),
             $sformatf("after %0d", n - pd_fall - wake_length));
      row_reads++;
      read_start = n;
    end
    if (o.inj_sel && !p.inj_sel) begin
      if (in_run && !run_test && (row_reads != 1 || inj_reads != 0))
        fail("inj_sel", "one injection read, after the row read", "another injection read");
      inj_reads++;
      read_start = n;
    end

    // auto-zero from the deselect to the next read's AZ_OFF
    deselect = (p.sel && !o.sel) || (p.inj_sel && !o.inj_sel);
    if (deselect && !o.az) fail("az", "closing as sel or inj_sel falls", "open");
    if (!p.az && o.az && !deselect) fail("az", "closing only as sel or inj_sel falls", "closing elsewhere");
    if (p.az && !o.az && n != read_start + AZ_OFF)
      fail("az", $sformatf("opening %0d cycles after the read starts", AZ_OFF),
           $sformatf("opening after %0d", n - read_start));

    // break-before-make, one clock at least
    if (p.inj_tg && !o.inj_tg && (p.shs || o.shs)) fail("inj_tg", "opening a clock after shs opens", "opening with shs");
    if (!p.inj_rst && o.inj_rst && (p.inj_tg || o.inj_tg))
      fail("inj_rst", "closing a clock after inj_tg opens", "closing with inj_tg");
    if (!p.inj_tg && o.inj_tg && (p.inj_rst || o.inj_rst))
      fail("inj_tg", "closing a clock after inj_rst opens", "closing with inj_rst");
    if (!p.shs && o.shs && in_read && (p.az || o.az)) fail("shs", "closing a clock after az opens", "closing with az");
    if (!p.az && o.az && (p.shs || o.shs || p.shr || o.shr))
      fail("az", "closing a clock after shs and shr open", "closing with a sample switch");
    if (!p.shr && o.shr && in_read) begin
      if (o.sel && !(p.rst && o.rst)) fail("shr", "closing a clock after rst closes", "closing with rst");
      if (o.inj_sel && !(p.inj_rst && o.inj_rst)) fail("shr", "closing a clock after inj_rst closes", "closing with inj_rst");
    end

    // precharge, the only sample switch edges outside a read
    if (!in_read && (o.shs != p.shs || o.shr != p.shr)) begin
      if (!in_run || run_test || o.pd)
        fail("shs, shr", "moving outside a read only in a frame's integration", $sformatf("outputs %b", o));
      else if (o.shs != o.shr)
        fail("shs, shr", "closing and opening together outside a read", $sformatf("shs %b, shr %b", o.shs, o.shr));
      else if (o.shs && n != pd_fall + wake_length + PRE_ON)
        fail("shs, shr", $sformatf("closing %0d cycles after the reset release", PRE_ON),
             $sformatf("closing after %0d", n - pd_fall - wake_length));
      else if (!o.shs && n != pd_fall + wake_length + PRE_OFF)
        fail("shs, shr", $sformatf("opening %0d cycles after the reset release", PRE_OFF),
             $sformatf("opening after %0d", n - pd_fall - wake_length));
      if (!(p.az && o.az)) fail("az", "closed through the precharge", "open");
      if (o.shs) precharges++;
    end

    // sample windows
    if (!p.shs && o.shs) shs_rise = n;
    if (p.shs && !o.shs && in_read) begin
      if (n - shs_rise != SHS_OFF - SHS_ON)
        fail("shs", $sformatf("closed for %0d cycles", SHS_OFF - SHS_ON), $sformatf("closed for %0d", n - shs_rise));
      shs_fall = n;
    end
    if (!p.shr && o.shr) shr_rise = n;
    if (p.shr && !o.shr && in_read) begin
      if (n - shr_rise != SHR_OFF - SHR_ON)
        fail("shr", $sformatf("closed for %0d cycles", SHR_OFF - SHR_ON), $sformatf("closed for %0d", n - shr_rise));
      if (n - shs_fall != SHR_OFF - SHS_OFF)
        fail("shr", $sformatf("reset sample %0d cycles after the signal sample", SHR_OFF - SHS_OFF),
             $sformatf("%0d cycles after", n - shs_fall));
      shr_fall = n;
    end

    // frame mode and idle
    if (!in_run || !run_test) begin
      if (o.inj_level != 3'd0) fail("inj_level", "0 outside a test run", $sformatf("%0d", o.inj_level));
      if (o.strobe) fail("strobe", "0 outside a test run", "1");
    end else begin

      // levels in order, each after N_READS reads
      if (o.inj_level != p.inj_level) begin
        if (o.inj_level != p.inj_level + 1)
          fail("inj_level", $sformatf("%0d after %0d", p.inj_level + 1, p.inj_level), $sformatf("%0d", o.inj_level));
        if (!(p.strobe && !o.strobe)) fail("inj_level", "changing only as a read ends", "changing inside a read or a wait");
        if (strobes != N_READS)
          fail("strobe", $sformatf("%0d pulses at level %0d", N_READS, p.inj_level), $sformatf("%0d", strobes));
        level_start = n;
        strobes     = 0;
      end

      // strobe while the CDS output is held
      if (o.strobe && !p.strobe) begin
        strobes++;
        strobe_rise = n;
        if (strobes == N_READS + 1) fail("strobe", $sformatf("%0d pulses a level", N_READS), "more");
        if (!(p.inj_sel && !o.inj_sel)) fail("strobe", "rising as inj_sel falls", "rising elsewhere");
        if (!(shs_fall > read_start && shr_fall > shs_fall))
          fail("strobe", "rising after both samples of the read", "rising before them");
      end
      if (p.strobe && !o.strobe && n - strobe_rise != READ - SEL_OFF)
        fail("strobe", $sformatf("high for %0d cycles", READ - SEL_OFF), $sformatf("high for %0d", n - strobe_rise));
      if (o.strobe && (o.sel || o.inj_sel || o.inj_tg || o.shs || o.shr))
        fail("strobe", "high only while the CDS output is held", $sformatf("high with outputs %b", o));

      // first read of a level after the guard and the synchronised ready,
      // later reads at once
      if (p.inj_rst && !o.inj_rst) begin
        if (strobes == 0) begin
          if (n <= level_start + GUARD)
            fail("inj_rst", $sformatf("opening %0d cycles after the level change at the earliest", GUARD + 1),
                 $sformatf("opening after %0d", n - level_start));
          else if (ready_at[(n - 2) % HISTORY] !== 1'b1)
            fail("inj_rst", "opening two cycles after ready is seen", "opening with ready at 0 two cycles before");
          for (int m = level_start + GUARD + 1; m < n; m++)
            if (ready_at[(m - 2) % HISTORY] === 1'b1) begin
              fail("inj_rst", $sformatf("opening %s, two cycles after ready is seen", cycle_text(m)),
                   $sformatf("opening %s", cycle_text(n)));
              break;
            end
        end else if (!p.strobe) begin
          fail("inj_rst", "the next read opening as the last one ends", "opening later");
        end
      end
    end
    end
  endtask

endmodule

// ==============================================================================
// Named ports of sequencer_core in dout order
// ==============================================================================
module core_outputs
  import sequencer_tb_pkg::*;
#(
    parameter int N_READS = 3
) (
    input  logic     clk,
    input  logic     rst_n,
    input  logic     start,
    input  logic     test,
    input  logic     ready,
    output outputs_t out
);

  logic       pd, bias_fast, az, shs, shr, sel, rst, inj_sel, inj_rst, inj_tg, done, strobe;
  logic [2:0] inj_level;

  sequencer_core #(
      .N_READS(N_READS)
  ) dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .start    (start),
      .test     (test),
      .ready    (ready),
      .pd       (pd),
      .bias_fast(bias_fast),
      .az       (az),
      .shs      (shs),
      .shr      (shr),
      .sel      (sel),
      .rst      (rst),
      .inj_sel  (inj_sel),
      .inj_rst  (inj_rst),
      .inj_tg   (inj_tg),
      .done     (done),
      .inj_level(inj_level),
      .strobe   (strobe)
  );

  assign out = {strobe, inj_level, done, inj_tg, inj_rst, inj_sel, rst, sel, shr, shs, az, bias_fast, pd};

endmodule

// ==============================================================================
// Bench
// ==============================================================================
module sequencer_tb;
  import sequencer_tb_pkg::*;

  localparam int REPORTED    = 40;       // failures printed in full
  localparam int CYCLE_LIMIT = 1000000;  // whole run, 100 ms
  localparam int RUN_LIMIT   = 10000;    // one run of 3 reads a level
  localparam int LONG_LIMIT  = 60000;    // one level of 1000 reads

  logic    clk      = 1'b0;
  logic    rst_n    = 1'b1;
  logic    start    = 1'b0;
  logic    test     = 1'b0;
  logic    long_run = 1'b0;
  tester_t tester   = TESTER_STUCK;
  int      failures = 0;
  int      resets   = 0;
  int      runs     = 0;
  int      cycles   = 0;
  integer  seed     = 2718;

  always #50 clk = ~clk;
  always @(posedge clk) cycles++;

  function automatic int pick(int low, int high);
    return low + int'({1'b0, $random(seed)} % (high - low + 1));
  endfunction

  task automatic failure(input string who, input int cycle, input string signal, input string expected_text,
                         input string seen_text);
    failures++;
    if (failures <= REPORTED || who == "bench")
      $display("FAIL %t  %s  cycle %0d  %s: expected %s, seen %s", $realtime, who, cycle, signal, expected_text,
               seen_text);
    if (failures == REPORTED) $display("further failures are counted, not printed");
  endtask

  // ----------------------------------------------------------------------------
  // Lane of 3 reads a level, core and wrapper
  // ----------------------------------------------------------------------------
  logic     ready_3;
  outputs_t expected_3, core_3, wrapper_3;

  sequencer_model #(.N_READS(3), .SEED(101)) model_3 (
      .clk(clk), .rst_n(rst_n), .start(start), .test(test), .tester(tester), .ready(ready_3), .expected(expected_3)
  );
  core_outputs #(.N_READS(3)) core3 (
      .clk(clk), .rst_n(rst_n), .start(start), .test(test), .ready(ready_3), .out(core_3)
  );
  sequencer #(.N_READS(3)) wrapper3 (
      .din({ready_3, test, start, rst_n, clk}), .dout(wrapper_3)
  );
  sequencer_monitor #(.NAME("core, 3 reads"), .N_READS(3)) monitor_core_3 (
      .clk(clk), .rst_n(rst_n), .test(test), .ready(ready_3), .seen(core_3), .expected(expected_3)
  );
  sequencer_monitor #(.NAME("wrapper, 3 reads"), .N_READS(3)) monitor_wrapper_3 (
      .clk(clk), .rst_n(rst_n), .test(test), .ready(ready_3), .seen(wrapper_3), .expected(expected_3)
  );

  // ----------------------------------------------------------------------------
  // Lane of 1 read a level, wrapper as the test-mode deck builds it
  // ----------------------------------------------------------------------------
  logic     ready_1;
  outputs_t expected_1, wrapper_1;

  sequencer_model #(.N_READS(1), .SEED(202)) model_1 (
      .clk(clk), .rst_n(rst_n), .start(start), .test(test), .tester(tester), .ready(ready_1), .expected(expected_1)
  );
  sequencer #(.N_READS(1)) wrapper1 (
      .din({ready_1, test, start, rst_n, clk}), .dout(wrapper_1)
  );
  sequencer_monitor #(.NAME("wrapper, 1 read"), .N_READS(1)) monitor_wrapper_1 (
      .clk(clk), .rst_n(rst_n), .test(test), .ready(ready_1), .seen(wrapper_1), .expected(expected_1)
  );

  // ----------------------------------------------------------------------------
  // Lane of the default 1000 reads a level, wrapper started by the last runs
  // ----------------------------------------------------------------------------
  logic     ready_1000, start_1000;
  outputs_t expected_1000, wrapper_1000;

  assign start_1000 = start & long_run;

  sequencer_model #(.N_READS(1000), .SEED(303)) model_1000 (
      .clk(clk), .rst_n(rst_n), .start(start_1000), .test(test), .tester(tester), .ready(ready_1000),
      .expected(expected_1000)
  );
  sequencer wrapper1000 (
      .din({ready_1000, test, start_1000, rst_n, clk}), .dout(wrapper_1000)
  );
  sequencer_monitor #(.NAME("wrapper, 1000 reads"), .N_READS(1000)) monitor_wrapper_1000 (
      .clk(clk), .rst_n(rst_n), .test(test), .ready(ready_1000), .seen(wrapper_1000), .expected(expected_1000)
  );

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  task automatic conclude();
    $display("sequencer_tb: %0d runs, %0d resets, %0d cycles", runs, resets, cycles);
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  // start is seen by the next rising edge. test is then flipped, which the
  // sequencer must ignore until the next start.
  task automatic launch(input logic mode, input tester_t how);
    tester = how;
    @(posedge clk);
    #25 start = 1'b1;
    test = mode;
    @(posedge clk);
    #25 start = 1'b0;
    test = ~mode;
    runs++;
  endtask

  function automatic logic all_done();
    return core_3.done === 1'b1 && wrapper_3.done === 1'b1 && wrapper_1.done === 1'b1 &&
           (wrapper_1000.done === 1'b1 || !long_run);
  endfunction

  task automatic settle(input int limit);
    int waited;
    waited = 0;
    while (model_3.busy || model_1.busy || model_1000.busy || !all_done()) begin
      @(posedge clk);
      waited++;
      if (waited > limit) begin
        failure("bench", cycles, "watchdog", $sformatf("the run ending within %0d cycles", limit), "still running");
        conclude();
      end
    end
    repeat (pick(1, 6)) @(posedge clk);
  endtask

  // a start pulse in the middle of a run must be ignored
  task automatic run(input logic mode, input tester_t how, input int limit);
    launch(mode, how);
    repeat (pick(20, 60)) @(posedge clk);
    #25 start = 1'b1;
    @(posedge clk);
    #25 start = 1'b0;
    settle(limit);
  endtask

  task automatic pulse_reset();
    int offset;
    offset = pick(1, 96);
    if (offset == 49) offset = 48;
    #(offset) rst_n = 1'b0;
    resets++;
    repeat (pick(1, 4)) @(posedge clk);
    #30 rst_n = 1'b1;
    repeat (pick(2, 6)) @(posedge clk);
  endtask

  // reset in the cycle where the 3-read lane, or the 1000-read lane, reaches
  // the given point, with -1 for any level or read
  function automatic logic at_point(input logic long_lane, input phase_t target, input int at_level,
                                    input int at_read, input int at_step);
    phase_t phase;
    int     level, read, step;
    if (long_lane) begin
      phase = model_1000.phase;
      level = model_1000.level;
      read  = model_1000.read;
      step  = model_1000.step;
    end else begin
      phase = model_3.phase;
      level = model_3.level;
      read  = model_3.read;
      step  = model_3.step;
    end
    return phase == target && step == at_step && (at_level < 0 || level == at_level) &&
           (at_read < 0 || read == at_read);
  endfunction

  task automatic reset_at(input logic long_lane, input phase_t target, input int at_level, input int at_read,
                          input int at_step, input int limit);
    int waited;
    waited = 0;
    do begin
      @(posedge clk);
      #1;
      waited++;
      if (waited > limit) begin
        failure("bench", cycles, "watchdog", "the bench reaching its reset point", "never reached");
        conclude();
      end
    end while (!at_point(long_lane, target, at_level, at_read, at_step));
    pulse_reset();
  endtask

  initial begin : watchdog
    repeat (CYCLE_LIMIT) @(posedge clk);
    failure("bench", cycles, "watchdog", $sformatf("the bench ending within %0d cycles", CYCLE_LIMIT), "still running");
    conclude();
  end

  initial begin : scenario
    phase_t frame_phase;

    $timeformat(-9, 1, " ns", 0);

    // reset from the unknown power-up state
    #20 rst_n = 1'b0;
    resets++;
    repeat (3) @(posedge clk);
    #30 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // frame mode, cold then warm
    run(1'b0, TESTER_STUCK, RUN_LIMIT);
    run(1'b0, TESTER_STUCK, RUN_LIMIT);

    // test mode with each tester
    run(1'b1, TESTER_LATE, RUN_LIMIT);
    run(1'b1, TESTER_STUCK, RUN_LIMIT);
    run(1'b1, TESTER_QUICK, RUN_LIMIT);
    run(1'b0, TESTER_QUICK, RUN_LIMIT);

    // resets inside test-mode reads, a level wait and the wake
    launch(1'b1, TESTER_QUICK);
    reset_at(1'b0, P_READ, pick(0, LEVELS - 1), pick(0, 2), pick(0, READ - 1), RUN_LIMIT);
    launch(1'b1, TESTER_LATE);
    reset_at(1'b0, P_WAIT, pick(0, LEVELS - 1), -1, pick(0, 150), RUN_LIMIT);
    launch(1'b1, TESTER_STUCK);
    reset_at(1'b0, P_READ, pick(0, LEVELS - 1), pick(0, 2), pick(SEL_OFF, READ - 1), RUN_LIMIT);
    launch(1'b1, TESTER_STUCK);
    reset_at(1'b0, P_WAKE, -1, -1, pick(0, 99), RUN_LIMIT);
    run(1'b1, TESTER_QUICK, RUN_LIMIT);

    // resets inside a frame and in idle after a run
    frame_phase = phase_t'(pick(P_WAKE, P_INJ));
    launch(1'b0, TESTER_QUICK);
    reset_at(1'b0, frame_phase, -1, -1, pick(0, frame_phase == P_WAKE ? 9 : frame_phase == P_INTEG ? 19 : 49), RUN_LIMIT);
    run(1'b0, TESTER_LATE, RUN_LIMIT);
    pulse_reset();
    run(1'b0, TESTER_LATE, RUN_LIMIT);
    run(1'b1, TESTER_LATE, RUN_LIMIT);

    // default reads a level beside the other lanes, a frame and then a test
    // run through level 0 into a read of level 1
    long_run = 1'b1;
    run(1'b0, TESTER_QUICK, RUN_LIMIT);
    launch(1'b1, TESTER_QUICK);
    reset_at(1'b1, P_READ, 1, 0, pick(0, READ - 1), LONG_LIMIT);

    conclude();
  end

endmodule
