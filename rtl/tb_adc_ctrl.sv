// tb_adc_ctrl: self-checking testbench of adc_ctrl (RTL, and the synthesised gate netlist
// with the kit's functional cell models when GATESIM is defined).
// Fixed seed, bounded by cycle count. A reference model, written from the plan's timing
// (section 3) and not from the RTL, predicts every output at the middle of every clk
// period. Prints one closing line "N passed, M failed" and stops with $fatal when M > 0.
`timescale 1ns / 1ps
module tb_adc_ctrl;

  // 400 MHz (100 MS/s, 4 slots a conversion). The gate-level run stretches the period,
  // because the kit's functional models give every flop a whole 1 ns unit delay and the
  // asynchronous reset passes two of them.
`ifdef TB_TCK
  localparam real TCK = `TB_TCK;
`else
  localparam real TCK = 2.5;
`endif
  localparam real T_D_BEFORE = 0.2;  // d changes this long before the capture edge (taken)
  localparam real T_D_AFTER = 0.2;   // and this long after it (not taken)
  localparam real T_RST = 0.3;    // rst_n and the slot-0 d change come this long after a rise of clk

  logic        clk = 1'b0;
  logic        clk_run = 1'b1;
  logic        rst_n = 1'b1;   // driven low at 0.1 ns, so the reset has an edge
  logic [15:1] d = '0;
  logic        azr, oosr, ampr, latr, dvalid;
  logic [3:0]  dout;

  adc_ctrl dut (.clk, .rst_n, .d, .azr, .oosr, .ampr, .latr, .dout, .dvalid);

  always #(TCK / 2) if (clk_run) clk = ~clk;

  int npass = 0, nfail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) npass++;
    else begin
      nfail++;
      if (nfail <= 30) $display("FAIL t=%0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic logic [3:0] ones(input logic [15:1] v);
    return 4'($countones(v));
  endfunction

  // ---------------------------------------------------------------- reference model
  // n counts the rises of clk since rst_n was last seen high at a rise (0 while in reset).
  // The synchroniser releases after the 2nd rise; the 3rd rise enters slot 1.
  int          n = 0;
  int          mslot = -1;          // -1: parked in auto-zero
  logic [15:1] mcap = '0;
  logic [3:0]  mdout = '0;
  logic        mdvalid = 1'b0;
  event        model_done;     // the stimulus follows the model's slot, without a race

  always @(posedge clk) begin
    if (!rst_n) n = 0;
    else if (n < 1000000) n = n + 1;
    mslot = (n <= 2) ? -1 : (n - 2) % 4;
    if (mslot == 2) mcap = d;                 // capture at the edge that starts slot 2
    if (mslot == 3) mdout = ones(mcap);       // output register at the edge that starts slot 3
    mdvalid = (mslot == 3) && (n >= 9);       // first whole conversion: slots 1,2,3,0,1,2,3
    -> model_done;
  end
  always @(negedge rst_n) begin               // asynchronous assertion
    n = 0; mslot = -1; mcap = '0; mdout = '0; mdvalid = 1'b0;
  end

  // ---------------------------------------------------------------- output checks
  // Sampled at the fall of clk, the middle of each slot.
  int dv_in_conv = 0;    // dvalid samples since the last slot-0 sample
  always @(negedge clk) begin
    logic [3:0] exp_ph;  // {azr, oosr, ampr, latr}
    case (mslot)
      -1: exp_ph = 4'b1100;
      0:  exp_ph = 4'b0011;
      1:  exp_ph = 4'b1000;
      2:  exp_ph = 4'b1100;
      3:  exp_ph = 4'b0010;
      default: exp_ph = 4'bxxxx;
    endcase
    check({azr, oosr, ampr, latr} === exp_ph,
          $sformatf("slot %0d phases azr,oosr,ampr,latr = %b%b%b%b, expected %b",
                    mslot, azr, oosr, ampr, latr, exp_ph));
    check(!(ampr && azr), "ampr and azr high together");
    check(!oosr || mslot == 2 || mslot == -1, $sformatf("oosr high in slot %0d", mslot));
    check(!latr || mslot == 0, $sformatf("latr high in slot %0d", mslot));
    check(dvalid === mdvalid, $sformatf("slot %0d dvalid = %b, expected %b", mslot, dvalid, mdvalid));
    check(dout === mdout, $sformatf("slot %0d dout = %0d, expected %0d", mslot, dout, mdout));
    if (mslot == -1) dv_in_conv = 0;
    if (dvalid === 1'b1) dv_in_conv++;
    if (mslot == 2 && n >= 12)   // each whole conversion after the first valid one
      check(dv_in_conv == 1, $sformatf("%0d dvalid samples in one conversion", dv_in_conv));
    if (mslot == 2) dv_in_conv = 0;
  end

  // Glitch-free phases: every change of a phase or of dvalid comes within a flop's delay
  // after a rise of clk (at most 1.1 ns, the gate models' unit delay), or after rst_n falls.
  realtime t_rise = -100.0, t_rst = -100.0;
  always @(posedge clk) t_rise = $realtime;
  always @(negedge rst_n) t_rst = $realtime;
  always @(azr or oosr or ampr or latr or dvalid)
    if ($realtime > 0.0)
      check(($realtime - t_rise <= 1.1) || ($realtime - t_rst <= 2.5),
            "phase or dvalid changed away from a clk rise (glitch or decoding)");

  // ---------------------------------------------------------------- stimulus
  int          seed = 32'd20240611;
  int          code_k = 0;      // next clean thermometer code
  int          kind = 0;        // 0: clean, 1: bubble, 2: sparkle, 3: any 15 bits

  function automatic logic [15:1] thermo(input int k);
    logic [15:1] t;
    for (int i = 1; i <= 15; i++) t[i] = (i <= k);
    return t;
  endfunction

  // A thermometer code, clean for the first 16 conversions, then with bubbles and sparkles.
  function automatic logic [15:1] next_code();
    logic [15:1] t;
    int k, b;
    k = code_k % 16;
    code_k++;
    t = thermo(k);
    if (code_k > 16) begin
      b = 1 + (($random(seed) & 32'h7fffffff) % 15);
      case (($random(seed) & 32'h7fffffff) % 4)
        0: ;                                                 // clean
        1: if (k >= 2)  t[(b % k) + 1] = 1'b0;               // bubble below the transition
        2: if (k <= 13) t[k + 1 + (b % (15 - k))] = 1'b1;    // sparkle above it
        3: t = 15'($random(seed));                           // any pattern
      endcase
    end
    return t;
  endfunction

  // d follows the plan: the comparators change d just after the compare edge (slot 0).
  // Around the capture edge (start of slot 2) d moves twice: the value set just before the
  // edge must be the one encoded, the one set just after it must not.
  always @(model_done) begin
    int s;
    s = mslot;
    if (s == 0 || s == -1) begin
      #(T_RST) d = next_code();
    end else if (s == 1) begin
      #(TCK - T_D_BEFORE) d = next_code();
    end else if (s == 2) begin
      #(T_D_AFTER) d = ~d;
    end
  end

  // Waits for k rises of clk, each after the model has taken it.
  task automatic cycles(input int k);
    repeat (k) @(model_done);
  endtask

  // ---------------------------------------------------------------- encoder, exhaustive
`ifndef GATESIM
  logic [15:1] enc_in;
  logic [3:0]  enc_out;
  adc_encoder u_enc (.t(enc_in), .code(enc_out));
  task automatic encoder_all();
    for (int v = 0; v < 32768; v++) begin
      enc_in = 15'(v);
      #0.01;
      check(enc_out === ones(enc_in), $sformatf("encoder(%b) = %0d", enc_in, enc_out));
    end
  endtask
`endif

  initial begin
    #0.1 rst_n = 1'b0;
`ifndef GATESIM
    encoder_all();
    $display("encoder: all 32768 inputs checked, %0d failed", nfail);
`endif
    // Held reset parks the slices in auto-zero (checked every slot by the monitor).
    rst_n = 1'b0;
    cycles(6);
    #(T_RST) rst_n = 1'b1;
    // 16 clean codes, then bubbles, sparkles and any patterns.
    cycles(4 * 120);

    // Reset asserted mid-conversion at each slot, held for 3 periods, then released.
    for (int rep = 0; rep < 3; rep++)
      for (int s = 0; s < 4; s++) begin
        do @(model_done); while (mslot != s);
        #(T_RST) rst_n = 1'b0;
        cycles(3 + rep);
        #(T_RST) rst_n = 1'b1;
        cycles(4 * 5 + rep);
      end

    // Reset asserted with the clock stopped (low) in slot 0: the phases must park at once.
    do @(model_done); while (mslot != 0);
    @(negedge clk);
    clk_run = 1'b0;
    #(TCK) rst_n = 1'b0;
    #(TCK);
    check({azr, oosr, ampr, latr} === 4'b1100 && dvalid === 1'b0,
          "reset with the clock stopped did not park in auto-zero");
    #(4 * TCK);
    check({azr, oosr, ampr, latr} === 4'b1100 && dvalid === 1'b0 && dout === 4'd0,
          "parked state not held with the clock stopped");
    clk_run = 1'b1;
    cycles(4);
    #(T_RST) rst_n = 1'b1;
    cycles(4 * 8);

    $display("%0d passed, %0d failed", npass, nfail);
    if (nfail > 0) $fatal(1, "adc_ctrl testbench failed");
    $finish;
  end

endmodule
