integer passed = 0;
integer failed = 0;

task automatic check(input string name, input logic ok);
    if (ok)
        passed = passed + 1;
    else
        failed = failed + 1;
    $display("%s %s", ok ? "pass" : "FAIL", name);
endtask
