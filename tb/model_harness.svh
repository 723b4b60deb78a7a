// The sequencer driving the real-number model, as the testbenches around the model share it
// Included inside a testbench module; the instances connect by name.

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       power_ok;
    logic [5:0] target = 6'd60;
    logic       bias_en, drv_en, ready;
    logic [5:0] code;
    real        vin = 3.3;
    real        iload = 0.0;
    real        inject = 0.0;
    real        vout;

    sequencer dut (.*);
    norphase converter (.*);

    // load the output with 8 ohm (150 mA at 1.2 V)
    always #1 iload = vout / 8.0;

    // 100 MHz clock
    always #5 clk = ~clk;
