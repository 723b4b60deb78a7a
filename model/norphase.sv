// norphase real-number model
`timescale 1ns / 1fs

module norphase #(
    parameter real COUPLING = -0.66
) (
    input  logic       bias_en,
    input  logic       drv_en,
    input  logic [5:0] code,
    input  real        vin,
    input  real        iload,
    input  real        inject,
    output logic       power_ok,
    output real        vout
);

    // Units: ns, V, A, nH, nF, ohm for the power path, and kohm, pF, mA for the error amplifier.

    // block figures of one corner
    `include "norphase_params.svh"

    // clock, coupled pair and output capacitor
    localparam real PERIOD = 10.0;
    localparam real L_WINDING = 25.0;
    localparam real R_WINDING = 0.785;
    localparam real C_OUT = 20.0;
    localparam real R_ESR = 0.005;
    localparam real M_MUTUAL = COUPLING * L_WINDING;

    // reference, DAC and type-III network
    localparam real VREF = 0.64;
    localparam real R_TOP = 20.0;
    localparam real R_BOTTOM = 20.0;
    localparam real R2 = 2.7;
    localparam real R3 = 4.0;
    localparam real C1 = 14.0;
    localparam real C2 = 0.4;
    localparam real C3 = 10.0;
    // The input pairs and the wiring put about 1.8 pF on the summing node.
    localparam real C_FB = 1.8;
    localparam real COMP_MID = 0.5;
    localparam real COMP_LOW = 0.3;
    localparam real DUTY_MAX = 0.9;

    // undervoltage detector, read on the level shifter's bench
    localparam real VIN_FALL = 2.65;
    localparam real VIN_RISE = 2.80;
    localparam real POWER_OK_HOLD = 40.0;

    // integration step within a switching interval
    localparam real STEP = 0.5;

    // switch node states
    localparam int LOW = 0, HIGH = 1, DIODE = 2, OFF = 3;

    // state: winding currents, capacitor voltage, C1, C2 and C3 voltages, COMP
    real i1, i2, vc, u1, u2, u3, comp;
    real d_i1, d_i2, d_vc, d_u1, d_u2, d_u3, d_comp;

    // observed levels
    real sense, fb, reference, v1, v2;

    // energy counters in nJ
    real energy_in, energy_drive, energy_control, energy_out;
    // integrals of the switch nodes in V ns and of the PWM signals in ns, whose changes over a
    // cycle are the cycle averages times the period
    real node_area [0:1];
    real pwm_area [0:1];

    // phase timing, indexed by phase 0 and 1
    int  node [0:1];
    real clock_next [0:1];
    real pwm_on [0:1];
    real pwm_start [0:1];
    real pwm_off [0:1];
    real rise_at [0:1];
    real fall_at [0:1];
    real diode_end [0:1];
    logic pwm [0:1];
    real now, last;
    localparam real NEVER = 1.0e30;

    real vin_low_since;
    logic vin_good;

    // winding currents at the start of the step
    real start1, start2;

    // switch node voltage of one phase at its winding current
    // A diode's side is taken from the current at the start of the step, because a predictor
    // step that overshoots zero would otherwise swing the node across the supply.
    function automatic real node_voltage(input int state, input real current, input real start);
        case (state)
            HIGH:    return vin - R_HIGH * current;
            LOW:     return -R_LOW * current;
            default: return start > 0.0 ? DIODE_V : (start < 0.0 ? vin - DIODE_V : vout);
        endcase
    endfunction

    // derivatives of the state at the present levels
    task automatic rates(input real a1, input real a2, input real c, input real w1, input real w2,
                         input real w3, input real cp);
        real e1, e2, r3_current, r2_current, divider_current, amplifier;
        v1 = node_voltage(node[0], a1, start1);
        v2 = node_voltage(node[1], a2, start2);
        // vout = vc + Resr (i1 + i2 - iload)
        vout = c + R_ESR * (a1 + a2 - iload);
        // L di1/dt + M di2/dt = v1 - Rw i1 - vout, and the same for winding 2
        e1 = v1 - R_WINDING * a1 - vout;
        e2 = v2 - R_WINDING * a2 - vout;
        d_i1 = (L_WINDING * e1 - M_MUTUAL * e2) / (L_WINDING * L_WINDING - M_MUTUAL * M_MUTUAL);
        d_i2 = (L_WINDING * e2 - M_MUTUAL * e1) / (L_WINDING * L_WINDING - M_MUTUAL * M_MUTUAL);
        // an off phase with no current leaves its winding open: L di/dt = e for the other
        if (node[0] == OFF && start1 == 0.0) begin
            d_i1 = 0.0;
            d_i2 = node[1] == OFF && start2 == 0.0 ? 0.0 : e2 / L_WINDING;
        end else if (node[1] == OFF && start2 == 0.0) begin
            d_i2 = 0.0;
            d_i1 = e1 / L_WINDING;
        end
        // C dvc/dt = i1 + i2 - iload
        d_vc = (a1 + a2 - iload) / C_OUT;

        // sense = vout + injected tone, fb = COMP + vC2
        sense = vout + inject;
        fb = cp + w2;
        // C3 dvC3/dt = (sense - fb - vC3) / R3
        r3_current = (sense - fb - w3) / R3;
        d_u3 = r3_current / C3;
        // C1 dvC1/dt = (vC2 - vC1) / R2
        r2_current = (w2 - w1) / R2;
        d_u1 = r2_current / C1;
        // single-pole amplifier: dCOMP/dt = (2 pi GBW / A0) (A0 (reference - fb) - (COMP - COMP_MID))
        amplifier = 6.283185307 * AMP_GBW_MHZ * 1.0e-3 / AMP_GAIN * (AMP_GAIN * (reference - fb) - (cp - COMP_MID));
        if ((cp <= COMP_LOW && amplifier < 0.0) || (cp >= VDD && amplifier > 0.0))
            amplifier = 0.0;
        d_comp = amplifier;
        // (C_FB + C2) dvC2/dt = i_R3 + (sense - fb) / R_TOP - fb / R_BOTTOM - i_R2 - C_FB dCOMP/dt
        divider_current = (sense - fb) / R_TOP - fb / R_BOTTOM;
        d_u2 = (r3_current + divider_current - r2_current - C_FB * d_comp) / (C_FB + C2);
    endtask

    // advance the state by h with Heun's method
    task automatic advance(input real h);
        real p1, p2, pc, p_u1, p_u2, p_u3, p_comp;
        real k_i1, k_i2, k_vc, k_u1, k_u2, k_u3, k_comp;
        real high_current, vout_before, v1_before, v2_before;
        start1 = i1;
        start2 = i2;
        rates(i1, i2, vc, u1, u2, u3, comp);
        k_i1 = d_i1; k_i2 = d_i2; k_vc = d_vc; k_u1 = d_u1; k_u2 = d_u2; k_u3 = d_u3; k_comp = d_comp;
        vout_before = vout;
        v1_before = v1;
        v2_before = v2;
        high_current = (node[0] == HIGH ? i1 : 0.0) + (node[1] == HIGH ? i2 : 0.0);
        p1 = i1 + h * k_i1;
        p2 = i2 + h * k_i2;
        pc = vc + h * k_vc;
        p_u1 = u1 + h * k_u1;
        p_u2 = u2 + h * k_u2;
        p_u3 = u3 + h * k_u3;
        p_comp = comp + h * k_comp;
        rates(p1, p2, pc, p_u1, p_u2, p_u3, p_comp);
        i1 = i1 + 0.5 * h * (k_i1 + d_i1);
        i2 = i2 + 0.5 * h * (k_i2 + d_i2);
        vc = vc + 0.5 * h * (k_vc + d_vc);
        u1 = u1 + 0.5 * h * (k_u1 + d_u1);
        u2 = u2 + 0.5 * h * (k_u2 + d_u2);
        u3 = u3 + 0.5 * h * (k_u3 + d_u3);
        comp = comp + 0.5 * h * (k_comp + d_comp);
        if (comp < COMP_LOW) comp = COMP_LOW;
        if (comp > VDD) comp = VDD;

        // stop a winding current at zero while its phase is off
        if (node[0] == OFF && start1 * i1 <= 0.0) i1 = 0.0;
        if (node[1] == OFF && start2 * i2 <= 0.0) i2 = 0.0;

        // count the energy from VIN through the high sides, the controller's and the load's
        high_current = 0.5 * (high_current + (node[0] == HIGH ? i1 : 0.0) + (node[1] == HIGH ? i2 : 0.0));
        energy_in = energy_in + vin * high_current * h;
        if (bias_en) energy_control = energy_control + VDD * CONTROLLER_UA * 1.0e-6 * h;
        rates(i1, i2, vc, u1, u2, u3, comp);
        energy_out = energy_out + 0.5 * (vout + vout_before) * iload * h;
        // the switch nodes by the trapezoid rule, the PWM signals held through the step
        node_area[0] = node_area[0] + 0.5 * (v1 + v1_before) * h;
        node_area[1] = node_area[1] + 0.5 * (v2 + v2_before) * h;
        if (pwm[0]) pwm_area[0] = pwm_area[0] + h;
        if (pwm[1]) pwm_area[1] = pwm_area[1] + h;
    endtask

    // ramp of one phase less COMP, which the comparator's crossing sets to zero
    // The ramp is shifted by the comparator delay, so that the duty read on the PWM output is
    // MODULATOR_GAIN (COMP - MODULATOR_ZERO) with the delay included.
    function automatic real ramp_over_comp(input int phase, input real time_now);
        return MODULATOR_ZERO + (time_now - pwm_start[phase] + COMPARATOR_DELAY) / (MODULATOR_GAIN * PERIOD) - comp;
    endfunction

    // high-side and low-side switch node edges after the command, from the stage's run
    function automatic real rise_delay(input real current);
        real delay;
        delay = RISE_DELAY + RISE_SLOPE * (current - RISE_CURRENT);
        return delay > 0.0 ? delay : 0.0;
    endfunction

    function automatic real fall_delay(input real current);
        real delay;
        delay = FALL_DELAY + FALL_SLOPE * (current - FALL_CURRENT);
        return delay > 0.0 ? delay : 0.0;
    endfunction

    // set the loop to its rest state with the amplifier held low
    task automatic rest_loop;
        sense = vout + inject;
        fb = sense * R_BOTTOM / (R_TOP + R_BOTTOM);
        comp = COMP_LOW;
        u3 = sense - fb;
        u2 = fb - comp;
        u1 = u2;
    endtask

    // start at a given output and COMP, with each winding at half the load
    task automatic preset(input real output_level, input real comp_level);
        int phase;
        vc = output_level;
        i1 = 0.5 * iload;
        i2 = 0.5 * iload;
        vout = output_level;
        reference = VREF * code / 64.0;
        sense = output_level + inject;
        fb = reference;
        comp = comp_level;
        u3 = sense - fb;
        u2 = fb - comp;
        u1 = u2;
    endtask

    // switching events of one phase at the present time
    task automatic phase_events(input int phase);
        real current;
        current = phase == 0 ? i1 : i2;
        if (!drv_en) begin
            node[phase] = OFF;
            pwm[phase] = 1'b0;
            pwm_on[phase] = NEVER;
            pwm_off[phase] = NEVER;
            rise_at[phase] = NEVER;
            fall_at[phase] = NEVER;
            diode_end[phase] = NEVER;
        end else if (node[phase] == OFF) begin
            node[phase] = LOW;
        end
        if (now >= clock_next[phase] - 1.0e-9) begin
            clock_next[phase] = clock_next[phase] + PERIOD;
            if (drv_en) pwm_on[phase] = now + ON_DELAY;
        end
        if (drv_en && !pwm[phase] && now >= pwm_on[phase] - 1.0e-9) begin
            pwm[phase] = 1'b1;
            pwm_start[phase] = now;
            pwm_on[phase] = NEVER;
            pwm_off[phase] = NEVER;
            rise_at[phase] = now + rise_delay(current);
            energy_drive = energy_drive + GATE_CHARGE * vin;
        end
        if (now >= rise_at[phase] - 1.0e-9) begin
            rise_at[phase] = NEVER;
            node[phase] = HIGH;
        end
        if (pwm[phase] && now >= pwm_off[phase] - 1.0e-9) begin
            pwm[phase] = 1'b0;
            pwm_off[phase] = NEVER;
            fall_at[phase] = now + fall_delay(current);
        end
        if (now >= fall_at[phase] - 1.0e-9) begin
            fall_at[phase] = NEVER;
            if (rise_at[phase] < NEVER) begin
                rise_at[phase] = NEVER;
            end else begin
                node[phase] = DIODE;
                diode_end[phase] = now + DIODE_TIME;
            end
        end
        if (now >= diode_end[phase] - 1.0e-9) begin
            diode_end[phase] = NEVER;
            node[phase] = LOW;
        end
    endtask

    // find a comparator crossing within the last step and time the PWM's fall from it
    task automatic crossing(input int phase);
        real earlier, later, crossed;
        if (!pwm[phase] || pwm_off[phase] < NEVER) return;
        later = ramp_over_comp(phase, now);
        // A step that ends on the predicted crossing may stop a few fs short of it.
        if (later >= -1.0e-5 / (MODULATOR_GAIN * PERIOD)) begin
            earlier = ramp_over_comp(phase, last);
            crossed = last;
            if (earlier < 0.0 && later > 0.0) crossed = last + (now - last) * earlier / (earlier - later);
            else if (earlier < 0.0) crossed = now;
            if (crossed < pwm_start[phase]) crossed = pwm_start[phase];
            pwm_off[phase] = crossed + COMPARATOR_DELAY;
        end else if (now - pwm_start[phase] >= DUTY_MAX * PERIOD - COMPARATOR_DELAY) begin
            pwm_off[phase] = pwm_start[phase] + DUTY_MAX * PERIOD;
        end
    endtask

    // time of the next event of either phase
    // The comparator's crossing is predicted at the present COMP, so that a step ends on it.
    function automatic real next_event();
        real soonest, predicted;
        soonest = NEVER;
        for (int phase = 0; phase < 2; phase++) begin
            predicted = pwm_start[phase] + MODULATOR_GAIN * PERIOD * (comp - MODULATOR_ZERO) - COMPARATOR_DELAY;
            if (pwm[phase] && pwm_off[phase] == NEVER && predicted > now + 1.0e-6 && predicted < soonest)
                soonest = predicted;
            if (clock_next[phase] < soonest) soonest = clock_next[phase];
            if (!pwm[phase] && pwm_on[phase] < soonest) soonest = pwm_on[phase];
            if (pwm[phase] && pwm_off[phase] < soonest) soonest = pwm_off[phase];
            if (rise_at[phase] < soonest) soonest = rise_at[phase];
            if (fall_at[phase] < soonest) soonest = fall_at[phase];
            if (diode_end[phase] < soonest) soonest = diode_end[phase];
        end
        return soonest;
    endfunction

    // power_ok: VIN above the undervoltage threshold, held low after a dip
    always @(vin) begin
        if (vin < VIN_FALL) begin
            vin_good = 1'b0;
            power_ok = 1'b0;
        end else if (vin > VIN_RISE) begin
            vin_good = 1'b1;
        end
    end

    // release power_ok once VIN has been good for the hold time
    always @(posedge vin_good) begin
        #(POWER_OK_HOLD);
        if (vin_good) power_ok = 1'b1;
    end

    // step the converter
    initial begin
        real h, soonest;
        vin_good = 1'b0;
        power_ok = 1'b0;
        energy_in = 0.0;
        energy_drive = 0.0;
        energy_control = 0.0;
        energy_out = 0.0;
        node_area[0] = 0.0;
        node_area[1] = 0.0;
        pwm_area[0] = 0.0;
        pwm_area[1] = 0.0;
        vc = 0.0;
        i1 = 0.0;
        i2 = 0.0;
        vout = 0.0;
        rest_loop();
        // phase 1 on the rising edge, phase 2 half a period later
        clock_next[0] = 0.0;
        clock_next[1] = 0.5 * PERIOD;
        for (int phase = 0; phase < 2; phase++) begin
            node[phase] = OFF;
            pwm[phase] = 1'b0;
            pwm_on[phase] = NEVER;
            pwm_start[phase] = 0.0;
            pwm_off[phase] = NEVER;
            rise_at[phase] = NEVER;
            fall_at[phase] = NEVER;
            diode_end[phase] = NEVER;
        end
        #0;
        if (vin > VIN_RISE) begin
            vin_good = 1'b1;
            power_ok = 1'b1;
        end
        now = $realtime;
        last = now;
        forever begin
            reference = VREF * code / 64.0;
            phase_events(0);
            phase_events(1);
            soonest = next_event();
            h = soonest - now;
            if (h > STEP) h = STEP;
            if (h < 1.0e-6) h = 1.0e-6;
            #(h);
            last = now;
            now = $realtime;
            advance(now - last);
            if (!drv_en) rest_loop();
            crossing(0);
            crossing(1);
        end
    end

endmodule
