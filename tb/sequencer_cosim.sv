// Sequencer wrapper for d_cosim
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [9:0] stimulus,
    output logic [8:0] response
);

    // stimulus: clk, rst_n, en, power_ok, target[5:0], most significant first
    sequencer core (
        .clk      (stimulus[9]),
        .rst_n    (stimulus[8]),
        .en       (stimulus[7]),
        .power_ok (stimulus[6]),
        .target   (stimulus[5:0]),
        .bias_en  (response[8]),
        .drv_en   (response[7]),
        .code     (response[6:1]),
        .ready    (response[0])
    );

endmodule
