// pass and fail counts of a self-checking bench
int passed = 0;
int failed = 0;

task automatic check(input string name, input logic condition);
  if (condition) passed++;
  else begin
    failed++;
    $display("FAIL %s", name);
  end
endtask
