`timescale 1ns / 1ps

module sequencer_tb;

  localparam real HALF_PERIOD = 100.0;
  localparam int SCENARIOS = 400;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       stim = 1'b0;
  logic       polarity = 1'b0;
  logic       fast_hold = 1'b0;
  logic [9:0] lead_us = 10'd3;
  logic [9:0] pulse_us = 10'd2;
  logic [9:0] tail_us = 10'd4;
  wire        ck, sp, sn, fast, busy, en;

  sequencer dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  // REFERENCE MODEL
  // Windows are counted in master cycles from the cycle that takes the stim edge.
  typedef enum {NONE, FAST_SOURCE, SLOW_SOURCE} source_t;

  bit [1:0] model_reset_sync;
  wire      model_reset_n = model_reset_sync[1];
  bit [2:0] model_stim_sync;
  bit [1:0] model_hold_sync;
  bit       model_active;
  bit       model_powerup;
  int       model_cycle;
  int       model_lead, model_pulse, model_tail;
  bit       model_polarity;
  int       model_divider;
  bit       model_slow;
  bit       model_fast, model_busy, model_sp, model_sn, model_en;
  source_t  model_source;
  bit       model_ck;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) model_reset_sync <= 2'b00;
    else model_reset_sync <= {model_reset_sync[0], 1'b1};

  always @(posedge clk or negedge model_reset_n) begin : model_cycle_step
    bit stim_edge, hold, open, pulse_on, pulse_was_on;
    if (!model_reset_n) begin
      model_stim_sync = 3'b111;
      model_hold_sync = 2'b00;
      model_active    = 1'b1;
      model_powerup   = 1'b1;
      model_cycle     = 0;
      model_polarity  = 1'b0;
      model_divider   = 0;
      model_slow      = 1'b0;
      model_fast      = 1'b1;
      model_busy      = 1'b0;
      model_sp        = 1'b1;
      model_sn        = 1'b0;
      model_en        = 1'b0;
    end else begin
      stim_edge = model_stim_sync[1] && !model_stim_sync[2];
      hold = model_hold_sync[1];
      model_stim_sync = {model_stim_sync[1:0], stim};
      model_hold_sync = {model_hold_sync[0], fast_hold};
      model_cycle++;
      pulse_was_on = !model_sp || model_sn;

      if (stim_edge && !model_busy) begin
        model_active   = 1'b1;
        model_powerup  = 1'b0;
        model_cycle    = 0;
        model_polarity = polarity;
        model_lead     = lead_us;
        model_pulse    = pulse_us;
        model_tail     = tail_us;
      end

      if (model_active) begin
        if (model_powerup) open = model_cycle < 5 * tail_us;
        else open = model_cycle < 5 * (model_lead + model_pulse + model_tail);
        if (!open) begin
          model_active  = 1'b0;
          model_powerup = 1'b0;
        end
      end

      pulse_on = model_active && !model_powerup && model_cycle >= 5 * model_lead &&
          model_cycle < 5 * (model_lead + model_pulse);
      model_fast = model_active || hold;
      model_busy = model_active && !model_powerup;
      model_sp   = !(pulse_on && !model_polarity);
      model_sn   = pulse_on && model_polarity;
      model_en   = model_busy || pulse_was_on;

      model_divider++;
      if (model_divider == 50) begin
        model_divider = 0;
        model_slow    = !model_slow;
      end
    end
  end

  // The clock source changes while clk is low and closes before the other one opens.
  always @(negedge clk or negedge model_reset_n)
    if (!model_reset_n) model_source = NONE;
    else
      case (model_source)
        FAST_SOURCE: if (!model_fast) model_source = NONE;
        SLOW_SOURCE: if (model_fast) model_source = NONE;
        default:
          if (model_fast) model_source = FAST_SOURCE;
          else if (!model_slow) model_source = SLOW_SOURCE;
      endcase

  always_comb
    case (model_source)
      FAST_SOURCE: model_ck = clk;
      SLOW_SOURCE: model_ck = model_slow;
      default:     model_ck = 1'b0;
    endcase

  // CHECKS
  int  failures = 0;
  int  checks = 0;
  int  reset_unknowns = 0;
  bit  reset_seen = 1'b0;
  real last_ck_edge = 0.0;
  real last_reset = -1.0e9;

  task automatic compare(input string name, input logic actual, input bit expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      if (failures <= 20) $display("%t: %s is %b, model %b", $realtime, name, actual, expected);
    end
  endtask

  task automatic count_unknowns();
    if (reset_seen && (^{ck, sp, sn, fast, busy, en}) === 1'bx) begin
      reset_unknowns++;
      if (reset_unknowns <= 20) $display("%t: unknown output %b", $realtime, {ck, sp, sn, fast, busy, en});
    end
  endtask

  always @(posedge clk) begin
    #(HALF_PERIOD / 2);
    count_unknowns();
    compare("ck", ck, model_ck);
    compare("sp", sp, model_sp);
    compare("sn", sn, model_sn);
    compare("fast", fast, model_fast);
    compare("busy", busy, model_busy);
    compare("en", en, model_en);
    checks++;
    if (sp === 1'b0 && sn === 1'b1) begin
      failures++;
      $display("%t: sp/sn driven 0/1", $realtime);
    end

    // The pulse lies inside en whatever the model says.
    checks++;
    if ((sp !== 1'b1 || sn !== 1'b0) && en !== 1'b1) begin
      failures++;
      $display("%t: sp/sn at %b/%b with en %b", $realtime, sp, sn, en);
    end
  end

  always @(negedge clk) begin
    #(HALF_PERIOD / 2);
    count_unknowns();
    compare("ck", ck, model_ck);
  end

  // An asynchronous reset may cut ck short, so the width check restarts there.
  always @(ck) begin
    if (reset_seen && last_ck_edge > last_reset) begin
      checks++;
      if ($realtime - last_ck_edge < HALF_PERIOD - 0.001) begin
        failures++;
        $display("%t: ck %s for only %0.1f ns", $realtime, ck ? "low" : "high", $realtime - last_ck_edge);
      end
    end
    last_ck_edge = $realtime;
  end

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    last_reset = $realtime;
    #1;
    count_unknowns();
    compare("ck in reset", ck, 1'b0);
    compare("sp in reset", sp, 1'b1);
    compare("sn in reset", sn, 1'b0);
    compare("fast in reset", fast, 1'b1);
    compare("busy in reset", busy, 1'b0);
    compare("en in reset", en, 1'b0);
  end

  // STIMULUS
  // Inputs change away from the clock edges, so the model and the synchronisers sample alike.
  integer seed = 11;

  function automatic int pick(input int low, input int high);
    return low + (($random(seed) & 32'h7fff_ffff) % (high - low + 1));
  endfunction

  task automatic wait_ns(input int ns);
    #(ns);
    if (($realtime / 100.0) - $floor($realtime / 100.0) < 0.02) #7;
  endtask

  task automatic pulse_stim(input int width_ns);
    stim = 1'b1;
    wait_ns(width_ns);
    stim = 1'b0;
  endtask

  task automatic wait_idle();
    while (model_active) #1000;
  endtask

  task automatic pick_lengths();
    case (pick(0, 9))
      0: begin
        lead_us  = 10'(pick(0, 1));
        pulse_us = 10'(pick(0, 1));
        tail_us  = 10'(pick(0, 1));
      end
      1: begin
        lead_us  = 10'(pick(0, 3) == 0 ? 0 : pick(1, 1023));
        pulse_us = 10'(pick(0, 3) == 0 ? 0 : pick(1, 300));
        tail_us  = 10'(pick(0, 3) == 0 ? 0 : pick(1, 1023));
      end
      default: begin
        lead_us  = 10'(pick(0, 20));
        pulse_us = 10'(pick(0, 20));
        tail_us  = 10'(pick(0, 40));
      end
    endcase
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 12);
    void'($value$plusargs("seed=%d", seed));

    // Reset test, then a stim inside the power-up window
    #37 rst_n = 1'b0;
    #1010 rst_n = 1'b1;
    wait_ns(1500);
    pulse_stim(900);
    wait_idle();
    wait_ns(30_000);

    for (int scenario = 0; scenario < SCENARIOS; scenario++) begin
      wait_idle();
      if (pick(0, 2) == 0) pick_lengths();
      polarity = pick(0, 1);
      wait_ns(pick(50, 25_000));

      if (pick(0, 4) == 0) fork
        begin
          wait_ns(pick(0, 40_000));
          fast_hold = 1'b1;
          wait_ns(pick(100, 60_000));
          fast_hold = 1'b0;
        end
      join_none

      pulse_stim(pick(150, 3000));

      // Stim again while busy, or a glitch shorter than a cycle
      if (pick(0, 2) == 0) begin
        wait_ns(pick(50, 20_000));
        polarity = pick(0, 1);
        pulse_stim(pick(50, 3000));
      end

      if (pick(0, 19) == 0) begin
        wait_ns(pick(50, 30_000));
        rst_n = 1'b0;
        stim = pick(0, 1);
        wait_ns(pick(50, 2000));
        rst_n = 1'b1;
        wait_ns(pick(50, 2000));
        stim = 1'b0;
        if (pick(0, 1) == 0) begin
          wait_ns(pick(500, 10_000));
          pulse_stim(pick(150, 1000));
        end
      end
    end

    wait_idle();
    wait fork;
    wait_ns(50_000);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
