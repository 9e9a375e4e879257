// ==============================================================================
// check_pkg.sv  -  check tally shared by the testbenches
// ==============================================================================

package check_pkg;

  string case_name;
  int    checks   = 0;
  int    failures = 0;

  task automatic check(input string name, input logic pass, input string detail);
    checks++;
    if (pass !== 1'b1) failures++;
    $display("check %s.%s = %s  %s", case_name, name, (pass === 1'b1) ? "PASS" : "FAIL", detail);
  endtask

  task automatic finish_checks;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish_and_return(failures == 0 ? 0 : 1);
  endtask

endpackage
