// Stimulation sequencer and switched-capacitor clock switch.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       stim,
    input  logic       polarity,
    input  logic       fast_hold,
    input  logic [9:0] lead_us,
    input  logic [9:0] pulse_us,
    input  logic [9:0] tail_us,
    output logic       ck,
    output logic       sp,
    output logic       sn,
    output logic       fast,
    output logic       busy,
    output logic       en
);

  typedef enum logic [1:0] {
    IDLE,
    LEAD,
    PULSE,
    TAIL
  } phase_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  // The stim stages reset high, so a level held through reset is not taken as an edge.
  logic [2:0] stim_sync;
  logic [1:0] hold_sync;
  logic       stim_edge;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      stim_sync <= 3'b111;
      hold_sync <= 2'b00;
    end else begin
      stim_sync <= {stim_sync[1:0], stim};
      hold_sync <= {hold_sync[0], fast_hold};
    end

  assign stim_edge = stim_sync[1] & ~stim_sync[2];

  // PHASE TIMING
  // The prescaler restarts with every phase, so each length is an exact number of master
  // cycles from the cycle that takes the stim edge.
  logic [2:0] prescale;
  logic       tick;
  logic [9:0] elapsed;  // whole microseconds spent in the phase
  logic [9:0] length;
  phase_t     phase;
  logic       powerup;  // tail after reset, no sequence running
  logic       stored_polarity;
  logic       accept;
  logic       phase_done;
  phase_t     after_pulse;
  phase_t     after_lead;
  phase_t     first_phase;
  phase_t     phase_next;
  logic       powerup_next;
  logic       polarity_next;
  logic       restart;

  assign tick = prescale == 3'd4;

  always_comb
    case (phase)
      LEAD:    length = lead_us;
      PULSE:   length = pulse_us;
      TAIL:    length = tail_us;
      default: length = 10'd0;
    endcase

  assign phase_done = phase != IDLE &&
      (length == 10'd0 || (tick && {1'b0, elapsed} + 11'd1 >= {1'b0, length}));

  // Phases of zero length are skipped within the same cycle.
  always_comb begin
    after_pulse = IDLE;
    if (tail_us != 10'd0) after_pulse = TAIL;
    after_lead = after_pulse;
    if (pulse_us != 10'd0) after_lead = PULSE;
    first_phase = after_lead;
    if (lead_us != 10'd0) first_phase = LEAD;
  end

  assign accept = stim_edge & ~busy;

  always_comb begin
    phase_next    = phase;
    powerup_next  = powerup;
    polarity_next = stored_polarity;
    if (accept) begin
      phase_next    = first_phase;
      powerup_next  = 1'b0;
      polarity_next = polarity;
    end else if (phase_done) begin
      case (phase)
        LEAD:    phase_next = after_lead;
        PULSE:   phase_next = after_pulse;
        default: phase_next = IDLE;
      endcase
    end
    if (phase_next == IDLE) powerup_next = 1'b0;
  end

  assign restart = accept | phase_done;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      prescale        <= 3'd0;
      elapsed         <= 10'd0;
      phase           <= TAIL;
      powerup         <= 1'b1;
      stored_polarity <= 1'b0;
    end else begin
      prescale        <= (restart || tick) ? 3'd0 : prescale + 3'd1;
      elapsed         <= restart ? 10'd0 : elapsed + {9'd0, tick};
      phase           <= phase_next;
      powerup         <= powerup_next;
      stored_polarity <= polarity_next;
    end

  // REGISTERED OUTPUTS
  // en covers the whole sequence and stays high one cycle longer once sp/sn are back at 1/0,
  // so it falls after the pulse even with no tail. With lead_us = 0 it rises at the same edge
  // as the pulse. stim needs en and the code together, so their order of arrival does not matter.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      fast <= 1'b1;
      busy <= 1'b0;
      sp   <= 1'b1;
      sn   <= 1'b0;
      en   <= 1'b0;
    end else begin
      fast <= phase_next != IDLE || hold_sync[1];
      busy <= phase_next != IDLE && !powerup_next;
      sp   <= !(phase_next == PULSE && !polarity_next);
      sn   <= phase_next == PULSE && polarity_next;
      en   <= (phase_next != IDLE && !powerup_next) || !sp || sn;
    end

  // SLOW CLOCK
  logic [5:0] divider;
  logic       slow;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      divider <= 6'd0;
      slow    <= 1'b0;
    end else if (divider == 6'd49) begin
      divider <= 6'd0;
      slow    <= ~slow;
    end else begin
      divider <= divider + 6'd1;
    end

  // CLOCK SWITCH
  // The gates change on the falling edge of clk, when clk is low and slow is steady, so
  // neither AND term can be cut short by less than half a master period. The slow gate
  // opens only while slow is low, and each gate waits until the other has closed.
  logic fast_gate;
  logic slow_gate;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      fast_gate <= 1'b0;
      slow_gate <= 1'b0;
    end else begin
      fast_gate <= fast & ~slow_gate;
      slow_gate <= ~fast & ~fast_gate & (slow_gate | ~slow);
    end

  assign ck = (clk & fast_gate) | (slow & slow_gate);

endmodule
