// notaf_ldo real-number model

`timescale 1ns / 1ps

module ldo_top #(
    // Defaults: tt block runs of `signoff sim signoff/notaf_ldo.toml model --corner tt`
    // with the circuits of commit 2f273a2, as written to that run's model_params.svh

    // Lockout
    parameter real UVLO_RISE_V = 2.5954,
    parameter real UVLO_FALL_V = 2.40266,
    parameter real UVLO_RISE_DELAY_S = 4.74521e-07,
    parameter real UVLO_FALL_DELAY_S = 1.26478e-07,

    // Bias and soft start
    parameter real BIAS_READY_S = 6.61661e-07,
    parameter real SOFTSTART_TAU_S = 3.11557e-06,
    parameter real REF_SAG = 0.661686,
    parameter real HOLD_RELEASE_V = 0.506051,
    parameter real PAIR_ON_V = 0.640221,
    parameter real DIVIDER_TAU_S = 2.19126e-06,

    // Loop
    parameter real LOOP_GAIN_A_PER_VS = 2596.29,
    parameter real LOOP_GAIN_EXPONENT = 0.65,
    parameter real LOOP_SETTLE_TAU_S = 2.1219e-06,
    parameter real LOAD_DROP_V = 0.00335503,
    parameter real VOUT_OFFSET_V = 0.00497956,
    parameter real DISCHARGE_TAU_S = 1.14646e-06,

    // Comparator
    parameter real CMP_RISE_V = 1.12245,
    parameter real CMP_FALL_V = 1.03848,
    parameter real CMP_RISE_DELAY_S = 4.37882e-07,
    parameter real CMP_FALL_DELAY_S = 3.97977e-07
) (
    input  real  VIN,
    input  real  VREF,
    input  real  ILOAD,
    input  logic EN,
    input  logic RSTN,
    input  logic CLK,
    output real  VOUT,
    output logic PGOOD,
    output logic FAULT
);

    // Design constants
    localparam real DIVIDER_GAIN = 1.2;
    localparam real DIVIDER_RATIO = 0.05;
    localparam real LOAD_CAP_F = 200e-12;
    localparam real VREF_PRESENT_V = 0.7;
    localparam real VREF_NOMINAL_V = 1.0;
    localparam real LOOP_CURRENT_A = 200e-6;
    localparam real LOOP_FLOOR_A = 10e-6;
    localparam real STEP_S = 5e-9;

    logic VIN_OK, CMP, BIAS_EN, PD;

    ldo_seq seq (.CLK, .EN, .RSTN, .VIN_OK, .CMP, .BIAS_EN, .PD, .PGOOD, .FAULT);

    real vrefs, vrefs_previous, vref_pin, fb, vout_previous, target_slope;
    real pass_current, loop_gain, loop_drive;
    real uvlo_timer, bias_timer, cmp_timer;
    real vref_held;
    logic above, bias_ready, loop_on, cmp_decision, settled, ref_tracking, bias_was_enabled;

    initial begin
        VOUT = 0.0;
        VIN_OK = 1'b0;
        CMP = 1'b0;
        vrefs = 0.0;
        vrefs_previous = 0.0;
        vref_pin = 0.0;
        vref_held = 0.0;
        ref_tracking = 1'b1;
        bias_was_enabled = 1'b0;
        fb = 0.0;
        vout_previous = 0.0;
        target_slope = 0.0;
        pass_current = 0.0;
        loop_gain = 0.0;
        loop_drive = 0.0;
        uvlo_timer = 0.0;
        bias_timer = 0.0;
        cmp_timer = 0.0;
        above = 1'b0;
        bias_ready = 1'b0;
        loop_on = 1'b0;
        cmp_decision = 1'b0;
        settled = 1'b0;
    end

    always #(STEP_S * 1e9) begin
        // Start from the operating point of the first inputs
        // A supply present from the start has its lockout settled, as in a
        // transistor run that begins from its operating point.
        if (!settled) begin
            above = VIN > UVLO_RISE_V && VREF > VREF_PRESENT_V;
            VIN_OK = above;
            settled = 1'b1;
        end

        // Compare VIN with the lockout levels
        if (VIN > UVLO_RISE_V && VREF > VREF_PRESENT_V)
            above = 1'b1;
        else if (VIN < UVLO_FALL_V || VREF <= VREF_PRESENT_V)
            above = 1'b0;

        // Delay VIN_OK on both edges
        if (above != VIN_OK) begin
            uvlo_timer = uvlo_timer + STEP_S;
            if (uvlo_timer >= (VIN_OK ? UVLO_FALL_DELAY_S : UVLO_RISE_DELAY_S)) begin
                VIN_OK = above;
                uvlo_timer = 0.0;
            end
        end else begin
            uvlo_timer = 0.0;
        end

        // Ready the bias after BIAS_EN
        if (BIAS_EN === 1'b1 && VIN_OK) begin
            if (bias_timer < BIAS_READY_S)
                bias_timer = bias_timer + STEP_S;
        end else begin
            bias_timer = 0.0;
        end
        bias_ready = bias_timer >= BIAS_READY_S;

        // Ramp the soft start from VREF, reset in power-down
        // Its current sags the VREF pin behind the source's resistance, and the
        // comparator's thresholds sag with it.
        if (PD === 1'b0 && VIN_OK) begin
            vrefs = vrefs + (VREF - vrefs) * STEP_S / SOFTSTART_TAU_S;
            vref_pin = VREF - REF_SAG * (VREF - vrefs);
        end else begin
            vrefs = 0.0;
            vref_pin = VREF;
        end

        // Run the loop once the pair's tail conducts
        loop_on = PD === 1'b0 && VIN_OK && bias_ready && vrefs >= PAIR_ON_V;

        if (loop_on) begin
            // Integrate the FB error at the gate, zero from the high-pass path
            // The FB error is scaled to VOUT by the divider's high-frequency
            // ratio, so a lag of FB built up before the pair conducts moves VOUT
            // at once. The loop gain follows the pass device's transconductance,
            // a power of its current between the square root of strong inversion
            // and the proportion of weak inversion. The zero's term is taken
            // implicitly, because it is stiff against the 5 ns step.
            target_slope = (vrefs - vrefs_previous) / STEP_S
                + (DIVIDER_GAIN * fb - VOUT) / DIVIDER_TAU_S;
            loop_gain = LOOP_GAIN_A_PER_VS
                * ((pass_current > LOOP_FLOOR_A ? pass_current : LOOP_FLOOR_A) / LOOP_CURRENT_A)
                ** LOOP_GAIN_EXPONENT;
            loop_drive = (fb - vrefs) / DIVIDER_RATIO
                + LOOP_SETTLE_TAU_S * (-ILOAD / LOAD_CAP_F - target_slope)
                + (LOAD_DROP_V * $sqrt(pass_current / LOOP_CURRENT_A) - VOUT_OFFSET_V)
                / (DIVIDER_GAIN * DIVIDER_RATIO);
            pass_current = (pass_current - STEP_S * loop_gain * loop_drive)
                / (1.0 + STEP_S * loop_gain * LOOP_SETTLE_TAU_S / LOAD_CAP_F);
            if (pass_current < 0.0)
                pass_current = 0.0;
        end else begin
            pass_current = 0.0;
        end

        // Charge the decap, discharge in power-down
        VOUT = VOUT + (pass_current - ILOAD) * STEP_S / LOAD_CAP_F;
        if (PD === 1'b1 || !VIN_OK)
            VOUT = VOUT - VOUT * STEP_S / DISCHARGE_TAU_S;
        if (VOUT > VIN)
            VOUT = VIN;
        if (VOUT < 0.0)
            VOUT = 0.0;

        // Track FB through the divider
        // The hold keeps FB at VREFS until it opens. Then C_top and C_bottom
        // couple VOUT and VREFS into FB, and R_top and R_bottom pull it
        // towards its ratio of VOUT.
        if (vrefs < HOLD_RELEASE_V)
            fb = vrefs;
        else
            fb = fb + DIVIDER_RATIO * (VOUT - vout_previous)
                + (1.0 - DIVIDER_RATIO) * (vrefs - vrefs_previous)
                - (DIVIDER_GAIN * fb - VOUT) * DIVIDER_RATIO * STEP_S / DIVIDER_TAU_S;
        vrefs_previous = vrefs;
        vout_previous = VOUT;

        // Hold the comparator's reference through the soft start
        // The comparator samples the pin while the bias is off and holds it
        // until its first rising decision, so the pin's sag does not reach it.
        if (BIAS_EN !== 1'b1)
            ref_tracking = 1'b1;
        else if (!bias_was_enabled)
            ref_tracking = 1'b0;
        bias_was_enabled = BIAS_EN === 1'b1;
        if (ref_tracking)
            vref_held = vref_pin;

        // Decide the comparator with hysteresis, low without VIN_OK or bias
        if (!VIN_OK || !bias_ready)
            cmp_decision = 1'b0;
        else if (VOUT > CMP_RISE_V * vref_held / VREF_NOMINAL_V)
            cmp_decision = 1'b1;
        else if (VOUT < CMP_FALL_V * vref_held / VREF_NOMINAL_V)
            cmp_decision = 1'b0;
        if (cmp_decision)
            ref_tracking = 1'b1;

        if (!VIN_OK || !bias_ready) begin
            CMP = 1'b0;
            cmp_timer = 0.0;
        end else if (cmp_decision != CMP) begin
            cmp_timer = cmp_timer + STEP_S;
            if (cmp_timer >= (CMP ? CMP_FALL_DELAY_S : CMP_RISE_DELAY_S)) begin
                CMP = cmp_decision;
                cmp_timer = 0.0;
            end
        end else begin
            cmp_timer = 0.0;
        end
    end

endmodule
