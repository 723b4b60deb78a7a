// Start-up trace of the real-number model under the sequencer
// Prints the output and the code every 5 ns from enable to 300 ns after the soft start ends,
// into an 8 ohm load (150 mA at 1.2 V), at the corner of model/norphase_params.svh.
// doc/plots.tcl startup reads these lines for the datasheet's start-up plot.
`timescale 1ns / 1ps

module startup_trace_tb;

    `include "tb/model_harness.svh"

    realtime    enabled;

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        en = 1'b1;
        enabled = $realtime;
        $display("# t_ns vout_v code");
        fork
            forever begin
                $display("trace %.1f %.5f %0d", $realtime - enabled, vout, code);
                #5;
            end
            begin
                wait (ready);
                #300;
            end
        join_any
        $display("trace ends, ready at the target");
        $finish;
    end

endmodule
