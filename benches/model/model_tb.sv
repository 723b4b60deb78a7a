// Model bench at one operating point
`timescale 1ns / 1fs

module model_tb;

    parameter real COUPLING = -0.66;

    logic       bias_en = 1'b1;
    logic       drv_en = 1'b1;
    logic [5:0] code;
    real        vin, iload, inject;
    logic       power_ok;
    real        vout;

    norphase #(.COUPLING(COUPLING)) dut (.*);

    int   code_value, handle;
    real  load_ma, tone_mv, tone_mhz, settle_ns, window_ns, sample_ns, comp_start;
    real  e_in, e_drive, e_control, e_out, low, high, total;
    real  current_low, current_high, high_side;
    int   samples;
    string out;

    // read the operating point
    initial begin
        if (!$value$plusargs("code=%d", code_value)) code_value = 60;
        if (!$value$plusargs("load_ma=%f", load_ma)) load_ma = 150.0;
        if (!$value$plusargs("vin=%f", vin)) vin = 3.3;
        if (!$value$plusargs("tone_mv=%f", tone_mv)) tone_mv = 0.0;
        if (!$value$plusargs("tone_mhz=%f", tone_mhz)) tone_mhz = 10.0;
        if (!$value$plusargs("settle_ns=%f", settle_ns)) settle_ns = 1000.0;
        if (!$value$plusargs("window_ns=%f", window_ns)) window_ns = 1000.0;
        if (!$value$plusargs("sample_ns=%f", sample_ns)) sample_ns = 0.25;
        if (!$value$plusargs("comp=%f", comp_start)) comp_start = 0.5;
        if (!$value$plusargs("out=%s", out)) out = "";
        code = code_value[5:0];
        iload = load_ma * 1.0e-3;
        inject = 0.0;
    end

    // inject the tone between the output and the sense input
    initial begin
        #0.001;
        forever begin
            inject = tone_mv * 1.0e-3 * $sin(6.283185307 * tone_mhz * 1.0e-3 * $realtime);
            #0.1;
        end
    end

    // start from the target and run to the end of the window
    initial begin
        #0.002;
        dut.preset(0.02 * code_value, comp_start);
        #(settle_ns - 0.002);
        e_in = dut.energy_in;
        e_drive = dut.energy_drive;
        e_control = dut.energy_control;
        e_out = dut.energy_out;
        low = vout;
        high = vout;
        current_low = dut.i1;
        current_high = dut.i1;
        high_side = 0.0;
        total = 0.0;
        samples = 0;
        if (out != "") begin
            handle = $fopen(out, "w");
            $fdisplay(handle, "time vout sense comp pwm1 pwm2 node1 node2");
        end
        repeat ($rtoi(window_ns / sample_ns) + 1) begin
            if (vout < low) low = vout;
            if (vout > high) high = vout;
            if (dut.i1 < current_low) current_low = dut.i1;
            if (dut.i1 > current_high) current_high = dut.i1;
            if (dut.node[0] == 1) high_side = high_side + 1.0;
            total = total + vout;
            samples++;
            if (out != "")
                $fdisplay(handle, "%.6e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", $realtime * 1.0e-9, vout, dut.sense,
                          dut.comp, dut.pwm_area[0], dut.pwm_area[1], dut.node_area[0], dut.node_area[1]);
            #(sample_ns);
        end
        if (out != "") $fclose(handle);
        e_in = dut.energy_in - e_in;
        e_drive = dut.energy_drive - e_drive;
        e_control = dut.energy_control - e_control;
        e_out = dut.energy_out - e_out;
        $display("vout_v = %.6f", total / samples);
        $display("ripple_mv = %.4f", 1000.0 * (high - low));
        $display("phase_ripple_ma = %.4f", 1000.0 * (current_high - current_low));
        $display("duty = %.6f", high_side / samples);
        $display("input_mw = %.4f", 1000.0 * (e_in + e_drive + e_control) / window_ns);
        $display("drive_mw = %.4f", 1000.0 * e_drive / window_ns);
        $display("output_mw = %.4f", 1000.0 * e_out / window_ns);
        $display("efficiency_pct = %.4f", 100.0 * e_out / (e_in + e_drive + e_control));
        $finish;
    end

endmodule
