    task automatic check(input string name, input logic ok, input string seen);
        if (ok)
            $display("PASS %s", name);
        else begin
            $display("FAIL %s: %s", name, seen);
            failures++;
        end
    endtask
