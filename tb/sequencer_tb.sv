// Sequencer self-checking testbench
`timescale 1ns / 1ps

module sequencer_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       power_ok = 1'b1;
    logic [5:0] target = 6'd60;
    logic       bias_en, drv_en, ready;
    logic [5:0] code;

    int failures = 0;
    int checks = 0;
    logic [5:0] code_before;
    logic       allow_drop = 1'b0;

    sequencer dut (.*);

    always #5 clk = ~clk;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s (code %0d, bias_en %b, drv_en %b, ready %b)",
                     $time, what, code, bias_en, drv_en, ready);
        end
    endtask

    // watch every cycle: the code moves by one at most and stays in range
    always @(posedge clk) begin
        #1;
        if (rst_n && !allow_drop && code != code_before)
            check(code == code_before + 6'd1 || code == code_before - 6'd1, "code moved by more than one step");
        check(code <= 6'd60, "code above 60");
        if (!bias_en) check(!drv_en && code == 6'd0, "drive or code without bias");
        code_before = code;
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // wait until the code settles at a value, within a bound
    task automatic wait_code(input logic [5:0] value, input int bound, output int taken);
        taken = 0;
        while (code != value && taken < bound) begin
            @(posedge clk);
            #1;
            taken++;
        end
        check(code == value, $sformatf("code reaches %0d within %0d cycles", value, bound));
    endtask

    // time between code steps on the way up
    task automatic step_times(input logic [5:0] last, output int fast, output int slow);
        logic [5:0] seen;
        int since;
        fast = 0;
        slow = 0;
        seen = code;
        since = 0;
        while (code != last && since < 20) begin
            @(posedge clk);
            #1;
            since++;
            if (code != seen) begin
                if (last - code < 6'd10) begin
                    if (since == 4) slow++;
                end else if (since == 2) begin
                    fast++;
                end
                seen = code;
                since = 0;
            end
        end
    endtask

    int taken, fast, slow;

    initial begin
        $display("sequencer testbench: power-up");
        cycles(3);
        check(!bias_en && !drv_en && code == 0 && !ready, "all low in reset");
        rst_n = 1'b1;
        cycles(3);
        check(!bias_en && !drv_en && code == 0, "off with en low");

        en = 1'b1;
        cycles(1);
        check(bias_en, "bias_en rises with en");
        cycles(18);
        check(!drv_en && code == 0, "drv_en waits 20 cycles for the bias");
        wait_code(6'd1, 10, taken);
        check(drv_en, "drv_en high once the code steps");
        step_times(6'd60, fast, slow);
        check(fast == 49, $sformatf("49 fast steps of 2 cycles, saw %0d", fast));
        check(slow == 10, $sformatf("10 slow steps of 4 cycles, saw %0d", slow));
        check(code == 60, "code reaches the target 60");
        cycles(1);
        check(ready, "ready at the target");

        $display("sequencer testbench: target change while on");
        target = 6'd50;
        cycles(1);
        check(!ready, "ready drops on a new target");
        wait_code(6'd50, 30, taken);
        check(taken >= 18, "target 50 reached one code at a time");
        target = 6'd55;
        wait_code(6'd55, 40, taken);
        cycles(1);
        check(ready && drv_en, "ready at target 55");

        $display("sequencer testbench: targets outside 45..60");
        target = 6'd10;
        wait_code(6'd45, 40, taken);
        cycles(10);
        check(code == 45, "target 10 held at 45");
        target = 6'd63;
        wait_code(6'd60, 80, taken);
        cycles(10);
        check(code == 60 && ready, "target 63 held at 60");
        target = 6'd60;

        $display("sequencer testbench: power-down");
        en = 1'b0;
        wait_code(6'd0, 130, taken);
        check(taken >= 115, "code steps down one at a time");
        cycles(2);
        check(!drv_en && !bias_en, "drv_en and bias_en fall after the code reaches 0");

        $display("sequencer testbench: en toggled during the rising ramp");
        en = 1'b1;
        wait_code(6'd30, 200, taken);
        en = 1'b0;
        cycles(4);
        check(code < 30 && code > 25 && drv_en, "ramp reverses from the present code");
        en = 1'b1;
        cycles(4);
        check(code > 26 && drv_en, "ramp reverses again upward");
        wait_code(6'd60, 200, taken);

        $display("sequencer testbench: en toggled during the falling ramp");
        en = 1'b0;
        wait_code(6'd20, 200, taken);
        en = 1'b1;
        cycles(4);
        check(code > 20 && drv_en && bias_en, "falling ramp reverses upward");
        wait_code(6'd60, 200, taken);

        $display("sequencer testbench: power_ok falls while on");
        #3;
        power_ok = 1'b0;
        #0.5;
        check(!drv_en, "drv_en drops at once when power_ok falls");
        allow_drop = 1'b1;
        cycles(4);
        check(code == 0 && !drv_en && bias_en, "code returns to 0, bias stays on");
        cycles(10);
        check(!drv_en, "drv_en stays low while power_ok is low");
        power_ok = 1'b1;
        cycles(3);
        allow_drop = 1'b0;
        wait_code(6'd1, 20, taken);
        check(drv_en, "soft start begins again from code 0");
        wait_code(6'd60, 200, taken);

        $display("sequencer testbench: power_ok falls during the ramp");
        en = 1'b0;
        wait_code(6'd0, 200, taken);
        cycles(3);
        en = 1'b1;
        wait_code(6'd25, 200, taken);
        #2;
        power_ok = 1'b0;
        #0.5;
        check(!drv_en, "drv_en drops at once during the ramp");
        allow_drop = 1'b1;
        cycles(4);
        check(code == 0, "code returns to 0 during the ramp");
        power_ok = 1'b1;
        cycles(3);
        allow_drop = 1'b0;
        wait_code(6'd60, 250, taken);
        check(ready, "ready again after the restart");

        $display("sequencer testbench: power_ok dip shorter than a clock period");
        @(posedge clk);
        #1;
        power_ok = 1'b0;
        #8;
        power_ok = 1'b1;
        check(!drv_en, "a dip between two clock edges drops drv_en");
        allow_drop = 1'b1;
        cycles(4);
        check(code == 0 && !drv_en, "a short dip returns the code to 0");
        allow_drop = 1'b0;
        wait_code(6'd1, 20, taken);
        check(drv_en, "soft start from code 0 after a short dip");
        wait_code(6'd60, 250, taken);

        $display("sequencer testbench: power_ok low before the bias wait ends");
        en = 1'b0;
        wait_code(6'd0, 200, taken);
        cycles(3);
        power_ok = 1'b0;
        en = 1'b1;
        cycles(60);
        check(bias_en && !drv_en && code == 0, "no drive without power_ok");
        power_ok = 1'b1;
        wait_code(6'd1, 20, taken);
        check(drv_en, "drive starts once power_ok rises");

        $display("sequencer testbench: reset during the ramp");
        wait_code(6'd20, 100, taken);
        #2;
        rst_n = 1'b0;
        #0.5;
        check(!bias_en && !drv_en && code == 0 && !ready, "reset clears every output at once");
        cycles(3);
        rst_n = 1'b1;
        cycles(1);
        check(bias_en && !drv_en, "restart after reset with en high");
        wait_code(6'd60, 250, taken);
        check(ready, "ready after the restart from reset");

        $display("sequencer testbench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
