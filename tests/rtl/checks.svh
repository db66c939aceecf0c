    int passed = 0;
    int failed_checks = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed_checks++;
            $display("FAIL %s", what);
        end
    endtask
