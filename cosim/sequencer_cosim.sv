`timescale 1ns / 1ps

// Timescale shell around the sequencer, the top module that d_cosim loads.
module sequencer_cosim (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       stim,
    input  wire       polarity,
    input  wire       fast_hold,
    input  wire [9:0] lead_us,
    input  wire [9:0] pulse_us,
    input  wire [9:0] tail_us,
    output wire       ck,
    output wire       sp_n,
    output wire       sn,
    output wire       fast,
    output wire       busy,
    output wire       en
);

  // The Icarus shim of d_cosim packs each port into one 32-bit word, so no port may be wider.
  // Bits enter port by port in the order above, each port most significant bit first.

  // d_cosim drives every output low until the Verilog has run, which is after the operating
  // point. sp is therefore sent inverted and inverted back on the d_cosim instance, so the
  // stimulation PMOS is off at the operating point.
  wire sp;

  sequencer core (.*);

  assign sp_n = ~sp;

endmodule
