// Result counting shared by the module testbenches
int passed = 0, failed = 0;

task automatic check(input string name, input bit ok);
    if (ok) passed++;
    else begin
        failed++;
        $display("FAIL %s", name);
    end
endtask

// closing line 'NAME: N passed, M failed', read by the make target
task automatic finish_bench(input string name);
    $display("%s: %0d passed, %0d failed", name, passed, failed);
    if (failed != 0) $fatal(1, "%s bench failed", name);
    $finish;
endtask
