// adc_phases: slot counter, reset synchroniser, registered slot phases, park flag, primed
// flag, dvalid and the once-a-conversion enables of the conversion-control logic.
//
// Slots (design description, section 3, as revised; one slot is one clk period, clk = 4 fs):
//   slot 0: ampr=1, latr rises at the falling clk edge in the middle of the slot
//           (the compare edge)
//   slot 1: azr=1, latr falls at the falling clk edge in the middle of the slot;
//           auto-zero with the offset-storage switch still open (finding R1)
//   slot 2: azr=1 oosr=1   offset stored; capture edge at the slot's start (finding R5)
//   slot 3: ampr=1         amplify; ampr rises at the slot's start, so AMP lasts about
//                          1.5 slots before the compare edge
// azr, oosr and ampr are each the Q of a rising-edge flop loaded with the decode of the
// NEXT slot, so each changes on the same clk edge as the counter. latr is the Q of a
// falling-edge flop loaded with the decode of the registered counter, which has been
// stable for half a period by then. No phase carries a decoding glitch.
// Park (finding R4, as revised): while the synchronised reset is active, and until the
// clk edge that enters slot 1 after release, park = 1 with azr=1 oosr=0 ampr=0 latr=0.
// rst_n clears the synchroniser asynchronously, so rst_s_n falls at once and the park
// vector is set without a clock. The analog phase generator closes the offset-storage
// switch itself through an unclocked delay during park. In every slot park = 0, so the
// park vector (azr,oosr,ampr,latr,park) = (1,0,0,0,1) differs from every slot's vector
// (its four phase bits equal those of slot 1's second half; park tells them apart).
module adc_phases (
  input  logic       clk,
  input  logic       rst_n,      // asynchronous, active low
  output logic       rst_s_n,    // synchronised reset: asynchronous assert, synchronous release
  output logic [1:0] slot,       // current slot
  output logic       azr, oosr, ampr, latr,
  output logic       park,       // 1: phases parked (reset, up to the first slot-1 edge)
  output logic       dvalid,     // high in slot 3 of each conversion whose code is valid
  output logic       en_cap,     // high in slot 1: lets through the clk edge that starts slot 2
  output logic       en_out      // high in slot 2: lets through the clk edge that starts slot 3
);

  // Two-flop reset synchroniser. rst_n clears both flops at once (the slices park without
  // a clock); release reaches rst_s_n on the second clk edge, away from rst_n's timing.
  logic [1:0] sync_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync_q <= 2'b00;
    else        sync_q <= {sync_q[0], 1'b1};
  assign rst_s_n = sync_q[1];

  // 2-bit slot counter, the state every phase is decoded from.
  logic [1:0] nxt;
  assign nxt = slot + 2'd1;
  always_ff @(posedge clk or negedge rst_s_n)
    if (!rst_s_n) slot <= 2'd0;   // parked; the first edge after release enters slot 1
    else          slot <= nxt;

  // Park: set by the synchronised reset, cleared by the first clk edge after release,
  // the edge that enters slot 1 (at the edge where rst_s_n rises the flop is still set).
  always_ff @(posedge clk or negedge rst_s_n)
    if (!rst_s_n) park <= 1'b1;
    else          park <= 1'b0;

  // Registered phases on the rising edge; their reset values are the park vector.
  always_ff @(posedge clk or negedge rst_s_n)
    if (!rst_s_n) begin
      azr  <= 1'b1;
      oosr <= 1'b0;
      ampr <= 1'b0;
    end else begin
      azr  <= (nxt == 2'd1) || (nxt == 2'd2);
      oosr <= (nxt == 2'd2);
      ampr <= (nxt == 2'd3) || (nxt == 2'd0);
    end

  // Compare strobe on the falling edge: high from the middle of slot 0 to the middle of
  // slot 1. Between release and the first slot-1 edge the counter sits at 0 with park
  // high; park keeps latr low there, so the first LAT after release follows a whole AMP.
  always_ff @(negedge clk or negedge rst_s_n)
    if (!rst_s_n) latr <= 1'b0;
    else          latr <= (slot == 2'd0) && !park;

  // Primed flag (finding R4). Release enters slot 1, so the first capture (start of slot 2)
  // follows no LAT since release and holds a stale decision; its code reaches the output
  // register at the start of the first slot 3. primed is set at that edge, so the dvalid
  // flop, which samples primed at the same edge, stays low for that code and goes high
  // from the next conversion on, whose decision had a whole AZ (slots 1, 2), AMP (slots 3
  // and the first half of 0) and LAT (middle of slot 0) after release. A reset clears
  // primed, so an interrupted conversion never gives a dvalid pulse.
  logic primed;
  always_ff @(posedge clk or negedge rst_s_n)
    if (!rst_s_n)          primed <= 1'b0;
    else if (slot == 2'd2) primed <= 1'b1;

  always_ff @(posedge clk or negedge rst_s_n)
    if (!rst_s_n) dvalid <= 1'b0;
    else          dvalid <= primed && (nxt == 2'd3);

  // Enables for the clock gates of the capture and output registers. They are decoded
  // from the counter and sampled by each gate's latch while clk is low, so a decoding
  // glitch in the high half of clk never reaches a gated clock.
  assign en_cap = (slot == 2'd1);
  assign en_out = (slot == 2'd2);

endmodule
