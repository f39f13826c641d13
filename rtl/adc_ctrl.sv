// adc_ctrl: conversion control of the 4-bit auto-zeroed flash ADC (the plan, sections 2-3;
// design-review findings R1, R4, R5, R8, R9).
//
// Latency: 3 clk periods. The clk edge that starts slot 0 raises latr (the compare edge);
// the decision is captured at the edge that starts slot 2 (2 periods later) and reaches
// dout, with dvalid rising, at the edge that starts slot 3 (3 periods after the compare
// edge, 7.5 ns at 100 MS/s). dout holds until the next conversion's slot-3 edge.
// The first dvalid after a reset release comes 7 clk edges after the release reaches the
// counter (slots 1,2,3,0,1,2 then 3): the code of the first conversion with a whole
// auto-zero, amplify and latch phase.
//
// Clocking (finding R9): the slot counter, its registered phases, the reset synchroniser,
// primed and dvalid run on clk (10 flops and the 2 gate latches; most toggle once a
// conversion or less, but every clk edge costs their clock pins: about 0.4 pJ a period
// at tt in the ctrl bench).
// The 15 capture and 4 output flops run on gated clocks that pass one clk edge a
// conversion. Chosen: latch-based clock gates (a latch open while clk is low, then AND with
// clk) rather than clocks taken from registered phases, because the gated edges stay the
// clk edges themselves (one clock domain, capture exactly at the start of slot 2 up to the
// gate's delay, no falling-edge or extra clock flop for the output register), and the
// enable, decoded from the counter, can only change while clk is low, so the gated clock
// cannot glitch. Written in RTL (not as a kit cell instance) so that the RTL test and
// synthesis read the same source; Yosys maps the latch and the AND to kit cells.
module adc_ctrl (
  input  logic        clk,      // 4 fs, 400 MHz at 100 MS/s
  input  logic        rst_n,    // asynchronous, active low
  input  logic [15:1] d,        // comparator decisions (thermometer code), held from the
                                // compare edge of slot 0 to the next one
  output logic        azr,      // auto-zero (slots 1-2)
  output logic        oosr,     // offset storage (slot 2)
  output logic        ampr,     // amplify (slots 3-0)
  output logic        latr,     // latch strobe (slot 0)
  output logic [3:0]  dout,     // code, registered once a conversion
  output logic        dvalid    // high for one clk period (slot 3) when dout is a new valid code
);

  logic       rst_s_n;
  logic [1:0] slot;
  logic       en_cap, en_out;

  adc_phases u_phases (
    .clk, .rst_n, .rst_s_n, .slot,
    .azr, .oosr, .ampr, .latr, .dvalid,
    .en_cap, .en_out
  );

  // Clock gates: the latch follows its enable while clk is low and holds it while clk is
  // high; the gated clock is clk AND the held enable.
  logic en_cap_l, en_out_l, gclk_cap, gclk_out;
  always_latch if (!clk) en_cap_l = en_cap;
  always_latch if (!clk) en_out_l = en_out;
  assign gclk_cap = clk & en_cap_l;   // one edge a conversion: the start of slot 2
  assign gclk_out = clk & en_out_l;   // one edge a conversion: the start of slot 3

  // Capture register (finding R5): d is taken at the edge that starts slot 2, two periods
  // after the compare edge, while the slices' SR latches still hold it.
  logic [15:1] cap_q;
  always_ff @(posedge gclk_cap or negedge rst_s_n)
    if (!rst_s_n) cap_q <= '0;
    else          cap_q <= d;

  // Popcount encoder, then the output register at the edge that starts slot 3.
  logic [3:0] code;
  adc_encoder u_encoder (.t(cap_q), .code);

  always_ff @(posedge gclk_out or negedge rst_s_n)
    if (!rst_s_n) dout <= 4'd0;
    else          dout <= code;

endmodule
