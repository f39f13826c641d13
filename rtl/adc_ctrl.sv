// adc_ctrl: conversion control of the 4-bit auto-zeroed flash ADC (design description, sections 2-3; design-review findings R1, R4, R5, R8, R9).
//
// Latency: 2.5 clk periods. The compare edge is the rise of latr at the falling clk edge in
// the middle of slot 0; the decision is captured at the rising edge that starts slot 2
// (1.5 periods later) and reaches dout, with dvalid rising, at the edge that starts slot 3
// (2.5 periods after the compare edge, 6.25 ns at 100 MS/s; half a period less than with
// the compare edge at the start of slot 0, since the capture and output edges stay put).
// dout holds until the next conversion's slot-3 edge.
// The first dvalid after a reset release comes 7 clk edges after the release reaches the
// counter (slots 1,2,3,0,1,2 then 3): the code of the first conversion with a whole
// auto-zero, amplify and latch phase.
//
// Clocking (finding R9): the slot counter, azr, oosr, ampr, park, the reset synchroniser,
// primed and dvalid run on clk's rising edge, latr on its falling edge (11 flops and the
// 2 gate latches; most toggle once a conversion or less, but every clk edge costs their
// clock pins).
// The 15 capture and 4 output flops run on gated clocks that pass one clk edge a
// conversion. Chosen: latch-based clock gates (a latch open while clk is low, then AND with
// clk) rather than clocks taken from registered phases, because the gated edges stay the
// clk edges themselves (one clock domain, capture exactly at the start of slot 2 up to the
// gate's delay, no extra clock flop for the output register), and the enable, decoded from
// the counter, can only change while clk is low, so the gated clock cannot glitch. Written
// in RTL (not as a kit cell instance) so that the RTL test and synthesis read the same
// source; Yosys maps the latch and the AND to kit cells.
module adc_ctrl (
  input  logic        clk,      // 4 fs, 400 MHz at 100 MS/s
  input  logic        rst_n,    // asynchronous, active low
  input  logic [15:1] d,        // comparator decisions (thermometer code), held by the
                                // slices' SR latches from one compare edge to the next
  output logic        azr,      // auto-zero (slots 1-2)
  output logic        oosr,     // offset storage (slot 2)
  output logic        ampr,     // amplify (slots 3-0)
  output logic        latr,     // latch strobe: falling clk edge in slot 0 to that in slot 1
  output logic        park,     // phases parked: reset, up to the edge that enters slot 1
  output logic [3:0]  dout,     // code, registered once a conversion
  output logic        dvalid    // high for one clk period (slot 3) when dout is a new valid code
);

  logic       rst_s_n;
  logic [1:0] slot;
  logic       en_cap, en_out;

  adc_phases u_phases (
    .clk, .rst_n, .rst_s_n, .slot,
    .azr, .oosr, .ampr, .latr, .park, .dvalid,
    .en_cap, .en_out
  );

  // Clock gates: the latch follows its enable while clk is low and holds it while clk is
  // high; the gated clock is clk AND the held enable.
  logic en_cap_l, en_out_l, gclk_cap, gclk_out;
  always_latch if (!clk) en_cap_l = en_cap;
  always_latch if (!clk) en_out_l = en_out;
  assign gclk_cap = clk & en_cap_l;   // one edge a conversion: the start of slot 2
  assign gclk_out = clk & en_out_l;   // one edge a conversion: the start of slot 3

  // Capture register (finding R5): d is taken at the edge that starts slot 2, 1.5 periods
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
