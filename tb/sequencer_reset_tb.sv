// Sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       power_ok;
    logic [5:0] target;
    logic       bias_en, drv_en, ready;
    logic [5:0] code;

    int unknown = 0;

    sequencer dut (.*);

    always #5 clk = ~clk;

    // count output bits that are not 0 or 1
    task automatic sample(input string when);
        logic [8:0] outputs;
        outputs = {bias_en, drv_en, ready, code};
        for (int i = 0; i < 9; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                $display("unknown output bit %0d %s at %0t ns", i, when, $time);
            end
        end
    endtask

    initial begin
        $display("sequencer reset test: reset with unknown inputs");
        en = 1'bx;
        power_ok = 1'bx;
        target = 6'bx;
        rst_n = 1'b0;
        #1;
        sample("in reset, before any clock");
        repeat (3) @(posedge clk);
        #1;
        sample("in reset, after three clocks");

        $display("sequencer reset test: release with en low");
        en = 1'b0;
        power_ok = 1'b1;
        target = 6'd50;
        #2;
        rst_n = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #1;
            sample("after release, en low");
        end

        $display("sequencer reset test: a short run after reset");
        en = 1'b1;
        repeat (40) begin
            @(posedge clk);
            #1;
            sample("after release, en high");
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
