// Gain-decode bench

// Every comparison is !==, so an X or Z output counts as a failure.
// DESIGN_LABEL names the gain_decode under test when it is not the RTL.
`timescale 1ns/10ps
`ifndef DESIGN_LABEL
`define DESIGN_LABEL "rtl"
`endif
module gain_decode_tb;

  logic g1, g0, rsf;
  wire [3:0] dut_en, cell_en;  // {en0, en1, en2, en3}
  int failures = 0;
  int checks = 0;

  gain_decode dut (
    .g1(g1), .g0(g0), .rsf(rsf),
    .en0(dut_en[3]), .en1(dut_en[2]), .en2(dut_en[1]), .en3(dut_en[0])
  );

  gain_decode_cells cells (
    .g1(g1), .g0(g0), .rsf(rsf),
    .en0(cell_en[3]), .en1(cell_en[2]), .en2(cell_en[1]), .en3(cell_en[0])
  );

  // run enable and thermometer of the code; everything low in reset
  function automatic logic [3:0] expected(input logic [1:0] code, input logic reset);
    if (reset) return 4'b0000;
    case (code)
      2'd0: return 4'b1000;
      2'd1: return 4'b1100;
      2'd2: return 4'b1110;
      default: return 4'b1111;
    endcase
  endfunction

  // units on the input: section 1 always, then 1, 2 and 4 Cu
  function automatic int units(input logic [3:0] en);
    return 1 + en[2] + 2 * en[1] + 4 * en[0];
  endfunction

  task automatic check(input string what, input logic [3:0] got, input logic [3:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("logic: FAIL %s: en0..en3 %b, expected %b", what, got, want);
    end
  endtask

  task automatic both(input string what, input logic [3:0] want);
    check({`DESIGN_LABEL, ", ", what}, dut_en, want);
    check({"cells, ", what}, cell_en, want);
  endtask

  localparam logic [3:0] LEVELS = 4'bzx10;

  initial begin
    // just powered: gain pins never driven, reset asserted
    rsf = 1'b1;
    #1;
    $display("logic: reset with the gain pins undriven");
    both("reset, gain pins undriven", 4'b0000);

    $display("logic: reset with the gain pins at 0, 1, x and z");
    for (int i = 0; i < 4; i++) begin
      for (int j = 0; j < 4; j++) begin
        g1 = LEVELS[i];
        g0 = LEVELS[j];
        #1;
        both($sformatf("reset, g1 g0 %b%b", g1, g0), 4'b0000);
      end
    end

    $display("logic: every code with and without the reset");
    for (int r = 1; r >= 0; r--) begin
      for (int code = 0; code < 4; code++) begin
        {g1, g0} = 2'(code);
        rsf = 1'(r);
        #1;
        both($sformatf("code %0d, rsf %0d", code, r), expected(2'(code), 1'(r)));
        if (!r) begin
          $display("logic: code %0d: en0..en3 %b, %0d Cu on the input", code, dut_en,
                   units(dut_en));
          checks++;
          if (units(dut_en) !== (1 << code)) begin
            failures++;
            $display("logic: FAIL code %0d puts %0d Cu on the input, expected %0d", code,
                     units(dut_en), 1 << code);
          end
        end
      end
    end

    $display("logic: %s against cells on every input", `DESIGN_LABEL);
    for (int v = 0; v < 8; v++) begin
      {g1, g0, rsf} = 3'(v);
      #1;
      check($sformatf("%s against cells, g1 g0 rsf %b%b%b", `DESIGN_LABEL, g1, g0, rsf), dut_en,
            cell_en);
    end

    $display("logic: %0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
