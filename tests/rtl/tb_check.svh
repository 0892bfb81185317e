// pass and fail counting, included inside each testbench module
int checks = 0, failures = 0;

task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) failures++;
    $display("%s: %s", ok ? "check ok" : "check FAIL", what);
endtask

task automatic finish_tb();
    $display("tb_done checks=%0d failures=%0d", checks, failures);
    $finish;
endtask
