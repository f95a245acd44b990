// Shared pass and fail bookkeeping

int passed = 0;
int failed = 0;

task automatic check(input string name, input bit ok, input string detail);
  if (ok) begin
    passed++;
    $display("PASS  %-48s %s", name, detail);
  end else begin
    failed++;
    $display("FAIL  %-48s %s", name, detail);
  end
endtask

task automatic finish_bench();
  $display("%0d passed, %0d failed", passed, failed);
  if (failed != 0)
    $fatal(0);
  $finish(0);
endtask
