// adc_phases: slot counter, reset synchroniser, registered slot phases, primed flag,
// dvalid and the once-a-conversion enables of the conversion-control logic.
//
// Slots (the plan, section 3; one slot is one clk period, clk = 4 fs):
//   slot 0: latr=1 ampr=1   compare edge = rise of latr at the start of slot 0
//   slot 1: azr=1           auto-zero, offset-storage switch still open (finding R1)
//   slot 2: azr=1 oosr=1    offset stored; capture edge at the slot's start (finding R5)
//   slot 3: ampr=1          amplify
// Every phase is the Q of its own flop, loaded with the decode of the NEXT slot, so it
// changes on the same clk edge as the counter and carries no decoding glitch.
// While the synchronised reset is active the phases are parked in auto-zero
// (azr=1 oosr=1 ampr=0 latr=0) and the counter sits at 0, so release enters slot 1.
module adc_phases (
  input  logic       clk,
  input  logic       rst_n,      // asynchronous, active low
  output logic       rst_s_n,    // synchronised reset: asynchronous assert, synchronous release
  output logic [1:0] slot,       // current slot
  output logic       azr, oosr, ampr, latr,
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

  // Registered phases: set/reset values are the auto-zero park of finding R4.
  always_ff @(posedge clk or negedge rst_s_n)
    if (!rst_s_n) begin
      azr  <= 1'b1;
      oosr <= 1'b1;
      ampr <= 1'b0;
      latr <= 1'b0;
    end else begin
      azr  <= (nxt == 2'd1) || (nxt == 2'd2);
      oosr <= (nxt == 2'd2);
      ampr <= (nxt == 2'd3) || (nxt == 2'd0);
      latr <= (nxt == 2'd0);
    end

  // Primed flag (finding R4). Release enters slot 1, so the first capture (start of slot 2)
  // follows no LAT since release and holds a stale decision; its code reaches the output
  // register at the start of the first slot 3. primed is set at that edge, so the dvalid
  // flop, which samples primed at the same edge, stays low for that code and goes high
  // from the next conversion on, whose decision had a whole AZ (slots 1, 2), AMP (slot 3)
  // and LAT (slot 0) after release. A reset clears primed, so an interrupted conversion
  // never gives a dvalid pulse.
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
