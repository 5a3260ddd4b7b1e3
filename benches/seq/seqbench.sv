// Sequencer testbench on the macro model

`timescale 1ns / 1ps

module seqbench;

    localparam int Period = 1000;
    localparam int EnableEdges = 3;
    localparam int ConfirmEdges = 4;
    localparam int FaultCycles = 64;
    localparam int SyncEdges = 2;
    localparam int ShortLoss = 1;
    localparam int LongerLoss = 3;
    localparam int Pulses = 3;
    localparam int WakeEdges = 40;
    localparam real Nominal = 1.2;
    localparam real WakeLimit = 30e3;
    localparam real Discharged = 0.06;
    localparam real BrownOut = 2.0;

    // Outputs as {BIAS_EN, PD, PGOOD, FAULT}
    localparam logic [3:0] Off = 4'b0100;
    localparam logic [3:0] Enabled = 4'b1000;
    localparam logic [3:0] Good = 4'b1010;
    localparam logic [3:0] EnabledFault = 4'b1001;
    localparam logic [3:0] GoodFault = 4'b1011;

    real vin = 3.3;
    real vref = 1.0;
    real iload = 1e-3;
    logic EN;
    logic RSTN;
    logic CLK = 1'b0;
    real VOUT;
    wire PGOOD, FAULT;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    bit watching = 1'b0;

    ldo_top dut (
        .VIN(vin), .VREF(vref), .ILOAD(iload), .EN(EN), .RSTN(RSTN), .CLK(CLK),
        .VOUT(VOUT), .PGOOD(PGOOD), .FAULT(FAULT)
    );

    // Record edges and events
    int edge_count = 0;
    real edge_time = -1.0;
    int cmp_rise_edges = -1;
    real cmp_rise_time = -1.0;
    bit cmp_rise_on_edge = 1'b0;
    int pgood_rise_edges = -1;
    real pgood_rise_time = -1.0;
    real vin_ok_rise_time = -1.0;
    real vout_at_bias_en = -1.0;
    int pgood_drops = 0;
    real vout_lowest = 10.0;
    bit tracking = 1'b0;

    always @(posedge CLK) begin
        edge_count++;
        edge_time = $realtime;
    end

    // Flag a CMP edge that shares its time step with a clock edge
    always @(posedge dut.CMP) begin
        cmp_rise_edges = edge_count;
        cmp_rise_time = $realtime;
        #0.001;
        cmp_rise_on_edge = edge_time == cmp_rise_time;
    end

    always @(posedge PGOOD) begin
        pgood_rise_edges = edge_count;
        pgood_rise_time = $realtime;
    end

    always @(negedge PGOOD) if (tracking) pgood_drops++;

    always @(posedge dut.VIN_OK) vin_ok_rise_time = $realtime;

    always @(posedge dut.BIAS_EN) vout_at_bias_en = VOUT;

    always @(VOUT) if (tracking && VOUT < vout_lowest) vout_lowest = VOUT;

    // Count unknown outputs
    // A reduction XOR finds X and Z, because this Icarus returns 1 from
    // $isunknown of any concatenation.
    function automatic logic [3:0] outputs();
        return {dut.BIAS_EN, dut.PD, PGOOD, FAULT};
    endfunction

    task automatic watch_outputs();
        if (watching && ^outputs() === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("unknown output at %0t: BIAS_EN PD PGOOD FAULT = %b", $time, outputs());
        end
    endtask

    // Sample every change once it has settled, and every 10 ns besides
    always @(dut.BIAS_EN, dut.PD, PGOOD, FAULT) begin
        #0.001;
        watch_outputs();
    end

    always begin
        #(Period / 100);
        watch_outputs();
    end

    // Give rising edges
    // Inputs move only between cycles, a quarter period away from each edge.
    task automatic tick(int edges = 1);
        repeat (edges) begin
            #(Period / 4) CLK = 1'b1;
            #(Period / 2) CLK = 1'b0;
            #(Period / 4);
        end
    endtask

    // Wait without a clock edge
    task automatic settle();
        #(Period / 100);
    endtask

    // Judge one check
    task automatic expect_true(string name, bit condition, string detail);
        checks++;
        watch_outputs();
        if (condition && ^outputs() !== 1'bx) begin
            $display("check %s ok", name);
        end else begin
            failures++;
            $display("check %s FAILED: %s; BIAS_EN PD PGOOD FAULT = %b at %0t",
                     name, detail, outputs(), $time);
        end
    endtask

    task automatic expect_outputs(string name, logic [3:0] want);
        expect_true(name, outputs() === want, $sformatf("want %b", want));
    endtask

    // Check both sides of an edge
    task automatic expect_edge(string name, string unit, int edges, logic [3:0] earlier,
                               logic [3:0] later);
        tick(edges - 1);
        expect_outputs($sformatf("%s_not_at_%s_%0d", name, unit, edges - 1), earlier);
        tick(1);
        expect_outputs($sformatf("%s_at_%s_%0d", name, unit, edges), later);
    endtask

    // Check every edge up to a change
    task automatic expect_each_edge(string name, string unit, int edges, logic [3:0] earlier,
                                    logic [3:0] later);
        for (int edge_number = 1; edge_number < edges; edge_number++) begin
            tick(1);
            expect_outputs($sformatf("%s_not_at_%s_%0d", name, unit, edge_number), earlier);
        end
        tick(1);
        expect_outputs($sformatf("%s_at_%s_%0d", name, unit, edges), later);
    endtask

    // Lose CMP in GOOD for some samples
    // PGOOD must fall before any edge and come back only at the fourth edge
    // after CMP, once two samples have confirmed it again. CMP is forced and
    // released high, as the model's own CMP is high in regulation.
    task automatic lose_cmp(int samples);
        force dut.CMP = 1'b0;
        settle();
        expect_outputs($sformatf("loss_%0d_pgood_falls_before_edge", samples), Enabled);
        tick(samples);
        force dut.CMP = 1'b1;
        settle();
        expect_outputs($sformatf("loss_%0d_pgood_low_as_cmp_returns", samples), Enabled);
        expect_each_edge($sformatf("loss_%0d_pgood_back", samples), "edge", ConfirmEdges,
                         Enabled, Good);
        release dut.CMP;
    endtask

    // Count the edges from the model's CMP rise to PGOOD
    task automatic expect_confirmation(string name);
        if (cmp_rise_on_edge)
            expect_true(name, 1'b0, "undecided, CMP rose in the time step of a clock edge");
        else
            expect_true(name, cmp_rise_edges >= 0 && pgood_rise_edges - cmp_rise_edges == ConfirmEdges,
                        $sformatf("PGOOD rose %0d edges after CMP, want %0d",
                                  pgood_rise_edges - cmp_rise_edges, ConfirmEdges));
    endtask

    // Run the clock until PGOOD rises
    task automatic wake(int limit);
        int given;
        given = 0;
        while (PGOOD !== 1'b1 && given < limit) begin
            tick(1);
            given++;
        end
    endtask

    // Ramp the load or VIN in 10 ns steps
    task automatic ramp_load(real to, real duration);
        real from;
        int steps;
        from = iload;
        steps = int'(duration / 10.0);
        for (int step = 1; step <= steps; step++) begin
            #10;
            iload = from + (to - from) * step / steps;
        end
    endtask

    task automatic ramp_vin(real to, real duration);
        real from;
        int steps;
        from = vin;
        steps = int'(duration / 10.0);
        for (int step = 1; step <= steps; step++) begin
            #10;
            vin = from + (to - from) * step / steps;
        end
    endtask

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin
        real enable_time;
        real vout_before;
        int edges_before;
        $timeformat(-9, 3, " ns", 0);

        // Start half a nanosecond off the model's time grid
        // Clock edges then never share a time step with a comparator or
        // lockout event of the model, which would be a race.
        #0.5;

        // Reset with the clock stopped
        #(Period / 10);
        RSTN = 1'b0;
        EN = 1'b0;
        settle();
        watching = 1'b1;
        expect_outputs("reset_off_without_clock", Off);

        // Pass the lockout at 3.3 V
        #(5 * Period);
        expect_true("lockout_released_at_3v3", dut.VIN_OK === 1'b1,
                    $sformatf("VIN_OK = %b", dut.VIN_OK));
        RSTN = 1'b1;
        settle();
        expect_outputs("reset_released_with_en_low", Off);
        tick(5);
        expect_outputs("off_holds_while_en_low", Off);

        // Wake up on the model
        EN = 1'b1;
        enable_time = $realtime;
        cmp_rise_edges = -1;
        pgood_rise_edges = -1;
        expect_edge("enable_to_bias_en", "edge", EnableEdges, Off, Enabled);
        wake(WakeEdges);
        expect_true("wake_pgood_within_30us",
                    pgood_rise_edges >= 0 && pgood_rise_time - enable_time <= WakeLimit,
                    $sformatf("PGOOD rose %.3f us after EN", (pgood_rise_time - enable_time) / 1e3));
        expect_confirmation("wake_pgood_confirmed_after_cmp");
        while ($realtime - enable_time < WakeLimit) tick(1);
        expect_true("wake_vout_within_2_percent", magnitude(VOUT - Nominal) <= 0.02 * Nominal,
                    $sformatf("VOUT = %.4f V", VOUT));
        expect_outputs("wake_good", Good);

        // Step the load to 10 uA and back to 1 mA, 5 us edges
        tracking = 1'b1;
        vout_lowest = VOUT;
        fork
            ramp_load(10e-6, 5000);
            tick(25);
        join
        fork
            ramp_load(1e-3, 5000);
            tick(25);
        join
        tracking = 1'b0;
        expect_true("load_step_keeps_pgood", pgood_drops == 0 && PGOOD === 1'b1,
                    $sformatf("PGOOD fell %0d times, lowest VOUT %.4f V", pgood_drops, vout_lowest));

        // Jump the load from 10 uA to 2 mA with the clock stopped
        // A jump with no edge time from a light load droops VOUT under the
        // comparator's falling level before the loop can answer, so CMP falls
        // for a while.
        fork
            ramp_load(10e-6, 5000);
            tick(25);
        join
        edges_before = edge_count;
        iload = 2e-3;
        for (int waited = 0; waited < 2000 && dut.CMP !== 1'b0; waited++) #10;
        settle();
        expect_true("load_jump_drops_cmp", dut.CMP === 1'b0,
                    "CMP still high 20 us after the jump");
        expect_outputs("pgood_falls_with_clock_stopped", Enabled);
        for (int waited = 0; waited < 5000 && dut.CMP !== 1'b1; waited++) #10;
        settle();
        expect_outputs("pgood_follows_cmp_back_with_clock_stopped", Good);
        expect_true("clock_stayed_stopped", edge_count == edges_before,
                    $sformatf("%0d clock edges", edge_count - edges_before));
        fork
            ramp_load(1e-3, 5000);
            tick(10);
        join
        expect_outputs("load_back_to_1ma_good", Good);

        // Lose CMP for one sample, then for three, with the clock running
        lose_cmp(ShortLoss);
        lose_cmp(LongerLoss);

        // Lose CMP for 63 cycles in GOOD
        // CMP is forced here and below, because an exact cycle count needs its
        // edges placed between clock edges. It is released only while the
        // model's own CMP is high, since a released variable keeps the forced
        // value until the model next writes it.
        force dut.CMP = 1'b0;
        tick(FaultCycles - 1);
        force dut.CMP = 1'b1;
        tick(SyncEdges + 2);
        expect_outputs("no_fault_after_63_low_cycles_in_good", Good);

        // Lose CMP for 64 cycles in GOOD
        force dut.CMP = 1'b0;
        tick(SyncEdges);
        expect_edge("fault_in_good", "low_cycle", FaultCycles, Enabled, EnabledFault);
        force dut.CMP = 1'b1;
        tick(10);
        expect_outputs("fault_held_when_cmp_returns", GoodFault);
        release dut.CMP;
        tick(70);
        expect_outputs("fault_held_in_good", GoodFault);

        // Drop RSTN without a clock
        RSTN = 1'b0;
        settle();
        expect_outputs("rstn_low_forces_off_without_clock", Off);
        tick(3);
        expect_outputs("rstn_low_holds_off_with_clock", Off);

        // Hold CMP low through START
        force dut.CMP = 1'b0;
        RSTN = 1'b1;
        expect_edge("rstn_release_to_bias_en", "edge", EnableEdges, Off, Enabled);
        expect_edge("fault_in_start", "low_cycle", FaultCycles, Enabled, EnabledFault);

        // Confirm CMP after the fault
        force dut.CMP = 1'b1;
        expect_edge("pgood_after_confirmation", "edge", ConfirmEdges, EnabledFault, GoodFault);
        tick(10);
        expect_outputs("fault_held_after_start", GoodFault);
        release dut.CMP;

        // Drop EN without a clock at 10 uA
        fork
            ramp_load(10e-6, 5000);
            tick(20);
        join
        vout_before = VOUT;
        EN = 1'b0;
        settle();
        expect_outputs("en_low_forces_off_without_clock", Off);

        // Discharge VOUT in power-down
        tick(15);
        expect_true("powerdown_discharges_vout", vout_before > 0.9 * Nominal && VOUT <= Discharged,
                    $sformatf("VOUT %.4f V at EN fall, %.4f V 15 us later", vout_before, VOUT));
        expect_outputs("powerdown_off", Off);

        // Wake up again at 1 mA
        fork
            ramp_load(1e-3, 5000);
            tick(5);
        join
        EN = 1'b1;
        wake(WakeEdges);
        tick(5);
        expect_outputs("second_wake_good", Good);

        // Drop VIN_OK without a clock
        // VIN_OK is forced for the exact cycle count, and released high as
        // the model's own VIN_OK is at 3.3 V.
        force dut.VIN_OK = 1'b0;
        settle();
        expect_outputs("vin_ok_low_forces_off_without_clock", Off);
        tick(3);
        expect_outputs("vin_ok_low_holds_off_with_clock", Off);
        force dut.VIN_OK = 1'b1;
        expect_edge("vin_ok_to_bias_en", "edge", EnableEdges, Off, Enabled);
        release dut.VIN_OK;

        // Pulse CMP for one sample at a time in START
        // Each pulse spans one edge and PGOOD is checked after that edge while
        // CMP is still high. No pulse may count as a confirmation, so PGOOD
        // must still rise four edges after the model's own CMP, which is low
        // while the soft start has only begun.
        for (int pulse = 1; pulse <= Pulses; pulse++) begin
            force dut.CMP = 1'b1;
            tick(1);
            expect_outputs($sformatf("pulse_%0d_in_start_gives_no_pgood", pulse), Enabled);
            force dut.CMP = 1'b0;
            tick(1);
        end
        expect_true("pulses_ended_before_cmp_rose", dut.cmp_decision === 1'b0,
                    "the model's comparator decided high during the pulses");
        release dut.CMP;
        cmp_rise_edges = -1;
        pgood_rise_edges = -1;
        wake(WakeEdges);
        expect_confirmation("pulses_pgood_confirmed_after_cmp");
        tick(5);
        expect_outputs("vin_ok_restart_good", Good);

        // Brown out through VIN
        fork
            ramp_vin(BrownOut, 10000);
            tick(10);
        join
        tick(20);
        expect_true("brownout_drops_vin_ok", dut.VIN_OK === 1'b0,
                    $sformatf("VIN_OK = %b at VIN %.2f V", dut.VIN_OK, vin));
        expect_outputs("brownout_forces_off", Off);
        expect_true("brownout_discharges_vout", VOUT <= Discharged,
                    $sformatf("VOUT = %.4f V", VOUT));

        // Return VIN and restart
        vin_ok_rise_time = -1.0;
        vout_at_bias_en = -1.0;
        pgood_rise_edges = -1;
        fork
            ramp_vin(3.3, 10000);
            tick(10);
        join
        wake(WakeEdges);
        expect_true("brownout_vin_ok_back", vin_ok_rise_time > 0.0,
                    $sformatf("VIN_OK = %b", dut.VIN_OK));
        if (vout_at_bias_en < 0.0)
            expect_true("brownout_restart_from_discharged", 1'b0,
                        "BIAS_EN did not rise after VIN returned");
        else
            expect_true("brownout_restart_from_discharged", vout_at_bias_en <= Discharged,
                        $sformatf("VOUT = %.4f V when BIAS_EN rose", vout_at_bias_en));
        expect_true("brownout_pgood_within_30us", pgood_rise_edges >= 0
                    && pgood_rise_time - vin_ok_rise_time <= WakeLimit,
                    $sformatf("PGOOD rose %.3f us after VIN_OK",
                              (pgood_rise_time - vin_ok_rise_time) / 1e3));
        tick(10);
        expect_outputs("brownout_good_without_fault", Good);

        // Report
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a hung run
    initial begin
        #(Period * 3000);
        $display("bench timed out at %0t", $time);
        $finish;
    end

endmodule
