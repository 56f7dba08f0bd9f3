// Self-checking bench of tm_ctrl (Icarus). The expected outputs come from the test-mode table of
// doc/interfaces.md, written here as a case list apart from the RTL's equations. It prints
//   failures = N         checks whose outputs differed from the table
//   unknown_outputs = N  checks, during and after reset, that saw an x or z on any output
// and the count of checks made. Run by logic/run_logic.sh on the RTL and on the gate netlist.
`timescale 1ns / 1ps
module tb_tm_ctrl;
  logic rst_n, test_en, test_sel, test_cal;
  wire dbias, sel_ref, sel_zero, rep_on;
  integer failures = 0, unknown = 0, checks = 0, i, seed = 20261224;

  tm_ctrl dut (.RST_N(rst_n), .TEST_EN(test_en), .TEST_SEL(test_sel), .TEST_CAL(test_cal),
               .DBIAS(dbias), .SEL_REF(sel_ref), .SEL_ZERO(sel_zero), .REP_ON(rep_on));

  // {DBIAS, SEL_REF, SEL_ZERO, REP_ON} for each input state, from the table.
  function automatic [3:0] expected(input r, input e, input s, input c);
    if (!(r === 1'b1) || !(e === 1'b1)) return 4'b0000;
    case ({s, c})
      2'b00: return 4'b1000;  // detector output
      2'b01: return 4'b1100;  // reference branch
      2'b11: return 4'b1010;  // follower offset
      2'b10: return 4'b0001;  // tail replica
      default: return 4'bxxxx;
    endcase
  endfunction

  task automatic check(input string what);
    logic [3:0] got, want;
    #5;  // 10 ns virtual clock: half a period to settle
    got = {dbias, sel_ref, sel_zero, rep_on};
    want = expected(rst_n, test_en, test_sel, test_cal);
    checks += 1;
    if (^got === 1'bx) begin
      unknown += 1;
      $display("UNKNOWN %s: in %b%b%b%b out %b", what, rst_n, test_en, test_sel, test_cal, got);
    end else if (got !== want) begin
      failures += 1;
      $display("FAIL %s: in %b%b%b%b out %b want %b", what, rst_n, test_en, test_sel, test_cal, got, want);
    end
    #5;
  endtask

  initial begin
    // Reset test: RST_N low with every other input unknown, then each input set while in reset.
    rst_n = 0; test_en = 1'bx; test_sel = 1'bx; test_cal = 1'bx;
    check("reset, inputs unknown");
    for (i = 0; i < 8; i++) begin
      {test_en, test_sel, test_cal} = i[2:0];
      check("reset");
    end
    // Leave reset with test off, then every state, then random sequences (fixed seed).
    test_en = 0; test_sel = 1'bx; test_cal = 1'bx; rst_n = 1;
    check("after reset, test off");
    for (i = 0; i < 16; i++) begin
      {rst_n, test_en, test_sel, test_cal} = i[3:0];
      check("exhaustive");
    end
    for (i = 0; i < 200; i++) begin
      {rst_n, test_en, test_sel, test_cal} = $random(seed);
      check("random");
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
