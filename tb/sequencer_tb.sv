// Sequencer self-checking testbench
`timescale 1ns / 1ps

module sequencer_tb;

    `include "tb/model_harness.svh"

    int failures = 0;
    int checks = 0;
    logic [5:0] code_before;
    logic       allow_drop = 1'b0;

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

    // let the output settle, then check it against the code's target
    task automatic check_output(input int settle, input real band, input string what);
        cycles(settle);
        check(vout > 0.02 * code - band && vout < 0.02 * code + band,
              $sformatf("%s: %.3f V against %.3f V", what, vout, 0.02 * code));
    endtask

    // follow the output through a rising ramp, against the code of the step before
    task automatic track_ramp(input logic [5:0] last, input real band, output real worst);
        worst = 0.0;
        while (code != last) begin
            @(posedge clk);
            #1;
            if (code >= 6'd20 && $abs(vout - 0.02 * code) > worst) worst = $abs(vout - 0.02 * code);
        end
        check(worst < band, $sformatf("output within %.0f mV of the ramp, worst %.1f mV", 1000.0 * band, 1000.0 * worst));
    endtask

    int taken, fast, slow;
    real worst, before_drop;

    initial begin
        $timeformat(-9, 1, "", 0);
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
        check_output(150, 0.024, "output within 2% of 1.2 V");

        $display("sequencer testbench: target change while on");
        target = 6'd50;
        cycles(1);
        check(!ready, "ready drops on a new target");
        wait_code(6'd50, 30, taken);
        check(taken >= 18, "target 50 reached one code at a time");
        check_output(150, 0.02, "output within 2% of 1.0 V");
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
        cycles(100);
        check(vout < 0.05, $sformatf("output discharged after power-down, %.3f V", vout));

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
        check_output(100, 0.024, "output at 1.2 V before the VIN dip");
        #3;
        before_drop = vout;
        vin = 2.5;
        #0.5;
        check(!power_ok, "power_ok falls with VIN below its threshold");
        check(!drv_en, "drv_en drops at once when power_ok falls");
        allow_drop = 1'b1;
        cycles(4);
        check(code == 0 && !drv_en && bias_en, "code returns to 0, bias stays on");
        check(vout < before_drop - 0.05, $sformatf("output falls once the switches stop, %.3f V", vout));
        cycles(10);
        check(!drv_en, "drv_en stays low while power_ok is low");
        vin = 3.3;
        cycles(3);
        allow_drop = 1'b0;
        wait_code(6'd1, 20, taken);
        check(drv_en, "soft start begins again from code 0");
        // The ramp moves 20 mV every two cycles, and the output trails it by about three codes.
        track_ramp(6'd60, 0.08, worst);
        check_output(150, 0.024, "output back within 2% of 1.2 V after the restart");

        $display("sequencer testbench: power_ok falls during the ramp");
        en = 1'b0;
        wait_code(6'd0, 200, taken);
        cycles(3);
        en = 1'b1;
        wait_code(6'd25, 200, taken);
        #2;
        vin = 2.5;
        #0.5;
        check(!drv_en, "drv_en drops at once during the ramp");
        allow_drop = 1'b1;
        cycles(4);
        check(code == 0, "code returns to 0 during the ramp");
        vin = 3.3;
        cycles(3);
        allow_drop = 1'b0;
        wait_code(6'd60, 250, taken);
        check(ready, "ready again after the restart");

        $display("sequencer testbench: power_ok dip shorter than a clock period");
        @(posedge clk);
        #1;
        vin = 2.5;
        #8;
        vin = 3.3;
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
        vin = 2.5;
        en = 1'b1;
        cycles(60);
        check(bias_en && !drv_en && code == 0, "no drive without power_ok");
        vin = 3.3;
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
