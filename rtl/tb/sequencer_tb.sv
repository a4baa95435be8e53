`timescale 1ns / 1ps

module sequencer_tb;
  import sequencer_model_pkg::*;

  localparam int HALF_PERIOD = 25;  // 20 MHz
  localparam int WAKE_LIMIT = 200;
  localparam int HOLD_CYCLES = 20;
  localparam int MESSAGES = 40;
  localparam int WATCHDOG_CYCLES = 1_000_000;

  logic clk = 1'b0;
  logic en;
  logic pd, pd_b, fc, clamp, clamp_b, rst, rst_b, ready;
  logic [4:0] expected;

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  bit sampling = 1'b0;
  bit comparing = 1'b0;
  int clock_edges = 0;
  int gated_edges = 0;

  // force needs static operands
  logic [7:0] forced_state;
  logic [1:0] forced_sync;
  logic [4:0] forced_outputs;

  // state codes of the RTL, read in normal operation
  logic [7:0] code_of[OFF:RUN];
  bit code_known[OFF:RUN];

  sequencer dut (
      .clk(clk),
      .en(en),
      .pd(pd),
      .pd_b(pd_b),
      .fc(fc),
      .clamp(clamp),
      .clamp_b(clamp_b),
      .rst(rst),
      .rst_b(rst_b),
      .ready(ready)
  );

  sequencer_model model (
      .clk(clk),
      .en(en),
      .pd(expected[4]),
      .fc(expected[3]),
      .clamp(expected[2]),
      .rst(expected[1]),
      .ready(expected[0])
  );

  always #(HALF_PERIOD) clk = ~clk;
  always @(posedge clk) clock_edges++;
  always @(posedge dut.gclk) gated_edges++;

  function automatic logic [4:0] outputs();
    return {pd, fc, clamp, rst, ready};
  endfunction

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MESSAGES) $display("seq_bench: fail at %0t: %s", $time, what);
    end
  endfunction

  // sampling, every falling clock edge after the first reset
  always @(negedge clk) begin
    if (sampling) begin
      logic [7:0] all;
      int unknown;
      all = {pd, pd_b, fc, clamp, clamp_b, rst, rst_b, ready};
      unknown = 0;
      for (int i = 0; i < 8; i++) begin
        if (all[i] !== 1'b0 && all[i] !== 1'b1) unknown++;
      end
      if (unknown > 0 && unknown_outputs < MESSAGES)
        $display("seq_bench: unknown output at %0t: pd pd_b fc clamp clamp_b rst rst_b ready read %b",
                 $time, all);
      unknown_outputs += unknown;
      check(pd_b === ~pd && clamp_b === ~clamp && rst_b === ~rst,
            $sformatf("complement outputs disagree (%b)", all));
      if (comparing)
        check(outputs() === expected,
              $sformatf("pd fc clamp rst ready read %b, the model gives %b", outputs(), expected));
    end
  end

  function automatic void learn_code(input phase_t phase);
    if (!code_known[phase]) begin
      code_of[phase] = dut.state;
      code_known[phase] = 1'b1;
    end else begin
      check(dut.state === code_of[phase], $sformatf("%s shows state code %b, earlier %b", phase.name(),
                                                    dut.state, code_of[phase]));
    end
  endfunction

  // wake-up, en raised `offset` ns after a rising clock edge; returns once
  // `stop` has been sampled `into` times, or at RUN with into 0
  task automatic wake(input int offset, input phase_t stop, input int into);
    phase_t last;
    phase_t now;
    int start;
    int entered[OFF:RUN];
    int seen;
    int run_edges;

    @(posedge clk);
    #(offset) en = 1'b1;
    start = clock_edges;
    last = OFF;
    entered[OFF] = 0;
    seen = 0;
    for (int cycle = 0; cycle < WAKE_LIMIT; cycle++) begin
      @(negedge clk);
      now = phase_of(outputs());
      if (now != last) begin
        check(now == next_of(last), $sformatf("%s follows %s after en rose", now.name(), last.name()));
        if (now == INVALID) break;
        entered[now] = clock_edges - start;
        last = now;
        seen = 0;
      end
      learn_code(now);
      seen++;
      if (stop != RUN && now == stop && seen == into) return;
      if (now == RUN) break;
    end
    check(last == RUN, $sformatf("no RUN within %0d cycles of en, %s at the end", WAKE_LIMIT, last.name()));
    if (last != RUN) return;

    // lengths in rising clock edges
    check(entered[BIAS] == SYNC_STAGES + 1,
          $sformatf("BIAS began %0d clock edges after en rose, not %0d", entered[BIAS], SYNC_STAGES + 1));
    for (phase_t phase = BIAS; phase < RUN; phase = next_of(phase)) begin
      check(entered[phase+1] - entered[phase] == length_of(phase),
            $sformatf("%s lasted %0d cycles, not %0d", phase.name(), entered[phase+1] - entered[phase],
                      length_of(phase)));
    end

    // RUN holds with the gate closed
    run_edges = gated_edges;
    for (int cycle = 1; cycle < (stop == RUN && into > 0 ? into : HOLD_CYCLES); cycle++) begin
      @(negedge clk);
      check(phase_of(outputs()) == RUN, "RUN left with en high");
      learn_code(RUN);
    end
    check(gated_edges == run_edges, $sformatf("%0d gated clock edges in RUN", gated_edges - run_edges));
  endtask

  // en low `offset` ns after the falling clock edge just sampled; OFF at
  // once, gate closed
  task automatic power_down(input int offset, input int hold);
    int edges;
    #(offset) en = 1'b0;
    #1;
    check(phase_of(outputs()) == OFF, $sformatf("outputs read %b 1 ns after en fell", outputs()));
    edges = gated_edges;
    for (int cycle = 0; cycle < hold; cycle++) begin
      @(negedge clk);
      check(phase_of(outputs()) == OFF, $sformatf("outputs read %b with en low", outputs()));
    end
    check(gated_edges == edges, $sformatf("%0d gated clock edges with en low", gated_edges - edges));
  endtask

  // power-up with en high: every register deposited, then the sequence followed
  task automatic power_up(input int code, input logic [4:0] deposit, input logic [1:0] sync,
                          input bit count_full);
    bit listed;
    bit consistent;
    phase_t from;
    phase_t last;
    phase_t now;
    bit counted;
    int seen;
    int run_seen;
    int run_edges;
    int failures_at_start;
    string name;

    listed = 1'b0;
    from = INVALID;
    for (int phase = OFF; phase <= RUN; phase++) begin
      if (code_of[phase] == code) begin
        listed = 1'b1;
        from = phase_t'(phase);
      end
    end
    consistent = from == RUN && deposit == outputs_of(RUN);
    name = $sformatf("code %b, outputs %b, sync %b, count %s", code[2:0], deposit, sync,
                     count_full ? "full" : "zero");

    @(negedge clk);
    #5;
    forced_state = code;
    forced_sync = sync;
    forced_outputs = deposit;
    force dut.state = forced_state;
    force dut.sync = forced_sync;
    if (count_full) force dut.count = '1;
    else force dut.count = '0;
    force dut.pd_b = ~forced_outputs[4];
    force dut.fc = forced_outputs[3];
    force dut.clamp_b = ~forced_outputs[2];
    force dut.rst_b = ~forced_outputs[1];
    force dut.ready = forced_outputs[0];
    #1;
    release dut.state;
    release dut.sync;
    release dut.count;
    release dut.pd_b;
    release dut.fc;
    release dut.clamp_b;
    release dut.rst_b;
    release dut.ready;

    // a consistent RUN stays, gate closed
    if (consistent) begin
      run_edges = gated_edges;
      for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
        @(negedge clk);
        check(phase_of(outputs()) == RUN, $sformatf("%s: left a consistent RUN", name));
      end
      check(gated_edges == run_edges, $sformatf("%s: %0d gated clock edges in RUN", name,
                                                gated_edges - run_edges));
      return;
    end

    // one case stops at its first failed check
    failures_at_start = failures;
    last = INVALID;
    counted = 1'b0;
    seen = 0;
    run_seen = 0;
    for (int cycle = 0; cycle < WAKE_LIMIT && run_seen < HOLD_CYCLES; cycle++) begin
      @(negedge clk);
      now = phase_of(outputs());
      if (now == INVALID) begin
        check(1'b0, $sformatf("%s: outputs read %b, which no state drives", name, outputs()));
        return;
      end
      check(dut.state === code_of[now], $sformatf("%s: state code %b with %s outputs", name, dut.state,
                                                  now.name()));

      // a listed code moves on in order; RUN with other outputs and the
      // unlisted codes restart from OFF
      if (cycle == 0) begin
        if (listed && from != RUN)
          check(now == from || now == next_of(from), $sformatf("%s: %s first", name, now.name()));
        else check(now == OFF, $sformatf("%s: %s first, not OFF", name, now.name()));
        counted = now != from;
      end else if (now != last) begin
        check(now == next_of(last), $sformatf("%s: %s follows %s", name, now.name(), last.name()));
        if (counted && last != OFF)
          check(seen == length_of(last), $sformatf("%s: %s lasted %0d cycles, not %0d", name, last.name(),
                                                   seen, length_of(last)));
        counted = 1'b1;
        seen = 0;
      end
      if (failures != failures_at_start) return;
      last = now;
      seen++;
      if (now == RUN) begin
        if (run_seen == 0) run_edges = gated_edges;
        run_seen++;
      end
    end
    check(run_seen == HOLD_CYCLES, $sformatf("%s: no lasting RUN within %0d cycles", name, WAKE_LIMIT));
    if (run_seen > 0)
      check(gated_edges == run_edges, $sformatf("%s: %0d gated clock edges in RUN", name,
                                                gated_edges - run_edges));
  endtask

  task automatic finish();
    $display("seq_bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    check(1'b0, $sformatf("bench still running after %0d cycles", WATCHDOG_CYCLES));
    finish();
  end

  initial begin
    int edges;

    $timeformat(-9, 0, " ns", 0);

    // reset from power-up with en low
    #1 en = 1'b0;
    #1 sampling = 1'b1;
    comparing = 1'b1;
    check(phase_of(outputs()) == OFF, $sformatf("outputs read %b after reset", outputs()));
    edges = gated_edges;
    repeat (10) @(negedge clk);
    check(gated_edges == edges, $sformatf("%0d gated clock edges with en low", gated_edges - edges));

    // wake-up with en raised at four points of the clock cycle
    for (int i = 0; i < 4; i++) begin
      wake(5 + 13 * i, RUN, 0);
      power_down(7 + 11 * i, 10);
    end

    // en falling in every state, in its first, a middle and its last cycle,
    // early in the cycle and 1 ns before the next rising edge
    for (int phase = OFF; phase <= RUN; phase++) begin
      int cycles[3];
      cycles = '{1, phase == OFF ? 2 : phase == RUN ? 10 : (length_of(phase_t'(phase)) + 1) / 2,
                 phase == OFF ? SYNC_STAGES + 1 : phase == RUN ? HOLD_CYCLES : length_of(phase_t'(phase))};
      for (int i = 0; i < 6; i++) begin
        wake(5, phase_t'(phase), cycles[i/2]);
        power_down(i[0] ? 24 : 7, 10);
        wake(30, RUN, 0);
        power_down(7, 3);
      end
    end

    // en pulses shorter than one clock, at points across the cycle
    for (int w = 0; w < 7; w++) begin
      for (int o = 0; o < 8; o++) begin
        int widths[7];
        int offsets[8];
        widths = '{1, 3, 7, 13, 21, 37, 46};
        offsets = '{2, 9, 16, 23, 27, 34, 41, 48};
        @(posedge clk);
        #(offsets[o]) en = 1'b1;
        #(widths[w]) en = 1'b0;
        for (int cycle = 0; cycle < 6; cycle++) begin
          @(negedge clk);
          check(phase_of(outputs()) == OFF, $sformatf("outputs read %b after an en pulse of %0d ns at %0d ns",
                                                      outputs(), widths[w], offsets[o]));
        end
        wake(20, RUN, 0);
        power_down(12, 3);
      end
    end

    // power-up with en high from every code of the state register
    comparing = 1'b0;
    for (phase_t phase = OFF; phase <= RUN; phase = next_of(phase))
      check(code_known[phase], $sformatf("no state code seen for %s", phase.name()));
    @(negedge clk);
    en = 1'b1;
    if (code_known[OFF] && code_known[BIAS] && code_known[CM] && code_known[SETTLE] && code_known[RUN]) begin
      for (int code = 0; code < 1 << $bits(dut.state); code++)
        for (int deposit = 0; deposit < 32; deposit++)
          for (int sync = 0; sync < 4; sync++)
            for (int full = 0; full < 2; full++)
              power_up(code, deposit[4:0], sync[1:0], full[0]);
    end

    // and down again
    @(negedge clk);
    en = 1'b0;
    comparing = 1'b1;
    repeat (5) @(negedge clk);
    check(phase_of(outputs()) == OFF, $sformatf("outputs read %b at the end", outputs()));
    finish();
  end

endmodule
