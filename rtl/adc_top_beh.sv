// adc_top_beh: behavioural view of the 4-bit flash ADC macro adc_top, for the host chip's
// simulation (not synthesisable). Pins and their order are those of cells/adc_top.spice:
//   VDDA VDDD VSS VIN VREFH VREFL VCM IBIAS CLK RST_N DOUT0 DOUT1 DOUT2 DOUT3 DVALID
// The supplies are 1-bit supply nets (on: VDDA and VDDD at 1, VSS at 0); VIN, VREFH, VREFL
// and VCM are real-valued voltages in V, IBIAS a real-valued current in A into the pin.
//
// What it models (design description, sections 3 and 6; the specification, Part 3):
//   - thresholds T_k = VREFL + k (VREFH - VREFL)/16, k = 1..15, the ideal ladder's taps;
//   - the code is the number of thresholds below VIN at the fall of CLK in slot 0 (the macro
//     compares later, at LAT's rise at the slices; no offset, noise, kick or settling of the
//     transistors, nor the bias's settling after power-up);
//   - the conversion-control logic's cycle behaviour (rtl/adc_ctrl.sv): CLK at 4 fs, four
//     slots a conversion; RST_N low parks the ADC at once (DOUT 0, DVALID 0, without a
//     clock); release passes a two-flop synchroniser and enters slot 1 at the third rising
//     CLK edge that sees RST_N high; DOUT changes and DVALID rises at the rising edge that
//     starts the next conversion's slot 1, 4.5 CLK periods after that fall of CLK, and
//     DVALID stays high for one period: a host takes DOUT on DVALID's falling edge, as on
//     the macro, where both change on the same CLK edge; the first DVALID after release
//     belongs to the first conversion with a whole auto-zero (at the 11th rising edge that
//     sees RST_N high);
//   - DOUT and DVALID change T_CO after their CLK edge (or after RST_N falls).
// What makes the outputs X: a supply off (VDDA or VDDD not 1, VSS not 0), T_CO later, and
// from then until RST_N is low with the supplies on (the registers lose their state);
// VREFH not above VREFL, VCM below 0.55 V or IBIAS below 1 uA (a reference, the common mode
// or the bias missing: a presence test, not their operating range) for each conversion
// compared under it.
`timescale 1ns / 1ps
module adc_top_beh #(
  parameter real T_CO = 1.1   // ns, CLK edge to DOUT and DVALID: the routed logic's, 0.98 to
                              // 1.14 ns at the typical Liberty with 10 fF (flow bench layout,
                              // the SDC's 5% derate early and late)
) (
  inout  wire  VDDA,
  inout  wire  VDDD,
  inout  wire  VSS,
  input  real  VIN,
  input  real  VREFH,
  input  real  VREFL,
  input  real  VCM,
  input  real  IBIAS,
  input  wire  CLK,
  input  wire  RST_N,
  output logic DOUT0,
  output logic DOUT1,
  output logic DOUT2,
  output logic DOUT3,
  output logic DVALID
);

  wire powered = (VDDA === 1'b1) && (VDDD === 1'b1) && (VSS === 1'b0);

  // Code: the number of ideal thresholds below VIN; X when the references, the common mode
  // or the bias are missing.
  function automatic logic [3:0] quantise(input real vin, input real vrefh, input real vrefl,
                                          input real vcm, input real ibias);
    real lsb;
    logic [3:0] n;
    if (!(vrefh > vrefl) || vcm < 0.55 || ibias < 1.0e-6) return 4'bxxxx;
    lsb = (vrefh - vrefl) / 16.0;
    n = 4'd0;
    for (int k = 1; k <= 15; k++)
      if (vin > vrefl + k * lsb) n = n + 4'd1;
    return n;
  endfunction

  // State of the logic. n counts rising CLK edges since one saw RST_N high (0 in reset);
  // lost: the registers' state is unknown (power-up, or a supply was off).
  int         n = 0;
  bit         lost = 1'b1;
  logic [3:0] decided = 4'd0;   // the slices' SR latches: last compare edge's code (taken
                                // as 0 at power-up: they hold some decision)
  logic [3:0] captured = 4'd0;  // capture register, at the edge that starts slot 2 (with
                                // the encoder's stages, which hold its code until slot 1)
  logic [3:0] dout_q = 4'd0;
  logic       dvalid_q = 1'b0;

  // slot after n rises: -1 while parked (n <= 2), else (n - 2) mod 4
  function automatic int slot_of(input int m);
    return (m <= 2) ? -1 : (m - 2) % 4;
  endfunction

  always @(posedge CLK) begin
    if (powered && !lost) begin
      if (RST_N !== 1'b1) n = 0;
      else if (n < 1000000) n = n + 1;
      else n = n - 4;                      // stays in step, never overflows
      case (slot_of(n))
        2: begin
          captured = decided;
          dvalid_q = 1'b0;
        end
        1: begin
          if (n > 3) dout_q = captured;    // not at the edge that leaves the park
          dvalid_q = (n >= 11);            // first conversion with a whole auto-zero
        end
        default: dvalid_q = 1'b0;
      endcase
    end
  end

  // the view's compare edge: the fall of CLK in slot 0 (the macro's LAT rises later)
  always @(negedge CLK)
    if (powered && !lost && RST_N === 1'b1 && slot_of(n) == 0)
      decided = quantise(VIN, VREFH, VREFL, VCM, IBIAS);

  // Reset parks at once, without a clock; a supply off loses the state until the next reset.
  always @(RST_N or powered) begin
    if (!powered) lost = 1'b1;
    else if (RST_N === 1'b0) begin
      lost = 1'b0;
      n = 0;
      captured = 4'd0;
      dout_q = 4'd0;
      dvalid_q = 1'b0;
    end
  end

  // Outputs, T_CO after the event that changed them.
  always @(dout_q or dvalid_q or lost or powered) begin
    if (!powered || lost) {DOUT3, DOUT2, DOUT1, DOUT0, DVALID} <= #(T_CO) 5'bxxxxx;
    else {DOUT3, DOUT2, DOUT1, DOUT0, DVALID} <= #(T_CO) {dout_q, dvalid_q};
  end

endmodule
