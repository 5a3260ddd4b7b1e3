// Sequencer testbench

`timescale 1ns / 1ps

module ldo_seq_tb;

    localparam int Period = 1000;
    localparam int EnableEdges = 3;
    localparam int GoodEdges = 4;
    localparam int FaultEdges = 64;
    localparam int CompareSyncEdges = 2;
    localparam int ShortLoss = 1;
    localparam int LongerLoss = 3;
    localparam int Pulses = 3;

    logic CLK = 1'b0;
    logic EN;
    logic RSTN;
    logic VIN_OK;
    logic CMP;
    wire BIAS_EN, PD, PGOOD, FAULT;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    bit watching = 1'b0;

    ldo_seq dut (
        .CLK(CLK), .EN(EN), .RSTN(RSTN), .VIN_OK(VIN_OK), .CMP(CMP),
        .BIAS_EN(BIAS_EN), .PD(PD), .PGOOD(PGOOD), .FAULT(FAULT)
    );

    // Count unknown outputs
    // A reduction XOR finds X and Z, because this Icarus returns 1 from
    // $isunknown of any concatenation.
    task automatic watch_outputs();
        if (watching && ^{BIAS_EN, PD, PGOOD, FAULT} === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t: BIAS_EN=%b PD=%b PGOOD=%b FAULT=%b",
                     $time, BIAS_EN, PD, PGOOD, FAULT);
        end
    endtask

    // Give rising edges
    // Inputs move only between cycles, a quarter period away from each edge,
    // so that the zero-delay netlist sees no race.
    task automatic tick(int edges = 1);
        repeat (edges) begin
            #(Period / 4) CLK = 1'b1;
            #(Period / 2) CLK = 1'b0;
            #(Period / 4);
            watch_outputs();
        end
    endtask

    // Wait without a clock edge
    task automatic settle();
        #(Period / 100);
        watch_outputs();
    endtask

    // Compare the outputs
    task automatic expect_outputs(string name, logic bias_en, logic pd, logic pgood, logic fault);
        logic [3:0] got, want;
        got = {BIAS_EN, PD, PGOOD, FAULT};
        want = {bias_en, pd, pgood, fault};
        checks++;
        watch_outputs();
        if (got === want) begin
            $display("check %s ok", name);
        end else begin
            failures++;
            $display("check %s FAILED: BIAS_EN PD PGOOD FAULT = %b, want %b at %0t",
                     name, got, want, $time);
        end
    endtask

    // Check every edge up to a change
    task automatic expect_each_edge(string name, int edges, logic bias_en, logic pd,
                                    logic pgood, logic fault, logic before_bias_en,
                                    logic before_pd, logic before_pgood, logic before_fault);
        for (int edge_number = 1; edge_number < edges; edge_number++) begin
            tick(1);
            expect_outputs($sformatf("%s_not_at_edge_%0d", name, edge_number),
                           before_bias_en, before_pd, before_pgood, before_fault);
        end
        tick(1);
        expect_outputs($sformatf("%s_at_edge_%0d", name, edges), bias_en, pd, pgood, fault);
    endtask

    // Lose CMP in GOOD for some samples
    // PGOOD must fall before the edge and come back only at the fourth edge
    // after CMP, once two samples have confirmed it again.
    task automatic lose_cmp(int samples);
        CMP = 1'b0;
        settle();
        expect_outputs($sformatf("loss_%0d_pgood_falls_at_once", samples), 1, 0, 0, 0);
        tick(samples);
        CMP = 1'b1;
        settle();
        expect_outputs($sformatf("loss_%0d_pgood_low_as_cmp_returns", samples), 1, 0, 0, 0);
        expect_each_edge($sformatf("loss_%0d_pgood_back", samples), GoodEdges,
                         1, 0, 1, 0, 1, 0, 0, 0);
    endtask

    // Check both sides of an edge
    task automatic expect_edge(string name, int edges, logic bias_en, logic pd,
                               logic pgood, logic fault, logic before_bias_en,
                               logic before_pd, logic before_pgood, logic before_fault);
        tick(edges - 1);
        expect_outputs($sformatf("%s_not_at_edge_%0d", name, edges - 1),
                       before_bias_en, before_pd, before_pgood, before_fault);
        tick(1);
        expect_outputs($sformatf("%s_at_edge_%0d", name, edges), bias_en, pd, pgood, fault);
    endtask

    initial begin
        // Reset from unknown inputs
        $timeformat(-9, 0, " ns", 0);
        #(Period / 10);
        RSTN = 1'b0;
        EN = 1'b0;
        VIN_OK = 1'b1;
        CMP = 1'b0;
        settle();
        watching = 1'b1;
        expect_outputs("reset_outputs_known_without_clock", 0, 1, 0, 0);
        RSTN = 1'b1;
        settle();
        expect_outputs("reset_released_with_en_low", 0, 1, 0, 0);
        tick(5);
        expect_outputs("off_holds_while_en_low", 0, 1, 0, 0);

        // Wake up
        EN = 1'b1;
        expect_edge("wake_bias_en", EnableEdges, 1, 0, 0, 0, 0, 1, 0, 0);
        tick(5);
        CMP = 1'b1;
        expect_edge("wake_pgood", GoodEdges, 1, 0, 1, 0, 1, 0, 0, 0);

        // Drop CMP with CLK stopped
        settle();
        CMP = 1'b0;
        settle();
        expect_outputs("pgood_falls_without_clock", 1, 0, 0, 0);
        CMP = 1'b1;
        settle();
        expect_outputs("pgood_follows_cmp_back", 1, 0, 1, 0);

        // Lose CMP for one sample, then for three
        lose_cmp(ShortLoss);
        lose_cmp(LongerLoss);

        // Lose CMP for 63 cycles in GOOD
        CMP = 1'b0;
        tick(FaultEdges - 1);
        CMP = 1'b1;
        tick(CompareSyncEdges + 2);
        expect_outputs("no_fault_after_63_low_cycles", 1, 0, 1, 0);

        // Lose CMP for 64 cycles in GOOD
        CMP = 1'b0;
        expect_edge("fault_in_good", FaultEdges + CompareSyncEdges, 1, 0, 0, 1, 1, 0, 0, 0);
        CMP = 1'b1;
        tick(10);
        expect_outputs("fault_held_when_cmp_returns", 1, 0, 1, 1);

        // Drop EN without clock
        EN = 1'b0;
        settle();
        expect_outputs("en_low_forces_off_without_clock", 0, 1, 0, 0);
        tick(3);
        expect_outputs("off_holds_with_cmp_high", 0, 1, 0, 0);

        // Pulse CMP for one sample at a time in START
        // Each pulse spans one edge, and PGOOD is checked after that edge
        // while CMP is still high.
        CMP = 1'b0;
        EN = 1'b1;
        tick(EnableEdges);
        expect_outputs("pulse_start_entered", 1, 0, 0, 0);
        for (int pulse = 1; pulse <= Pulses; pulse++) begin
            CMP = 1'b1;
            tick(1);
            expect_outputs($sformatf("pulse_%0d_gives_no_pgood", pulse), 1, 0, 0, 0);
            CMP = 1'b0;
            tick(1);
        end
        tick(CompareSyncEdges);
        CMP = 1'b1;
        expect_each_edge("good_after_pulses", GoodEdges, 1, 0, 1, 0, 1, 0, 0, 0);

        // Leave GOOD through EN
        EN = 1'b0;
        settle();
        expect_outputs("pulse_case_off", 0, 1, 0, 0);
        tick(3);

        // Hold CMP low through START
        CMP = 1'b0;
        EN = 1'b1;
        tick(EnableEdges);
        expect_outputs("start_entered", 1, 0, 0, 0);
        expect_edge("fault_in_start", FaultEdges, 1, 0, 0, 1, 1, 0, 0, 0);
        CMP = 1'b1;
        expect_edge("good_after_fault", GoodEdges, 1, 0, 1, 1, 1, 0, 0, 1);
        tick(10);
        expect_outputs("fault_only_cleared_in_off", 1, 0, 1, 1);

        // Drop RSTN without clock
        RSTN = 1'b0;
        settle();
        expect_outputs("rstn_low_forces_off_without_clock", 0, 1, 0, 0);
        tick(3);
        expect_outputs("rstn_low_holds_off_with_clock", 0, 1, 0, 0);

        // Release RSTN with EN high
        RSTN = 1'b1;
        expect_edge("restart_bias_en", EnableEdges, 1, 0, 0, 0, 0, 1, 0, 0);

        // Lose VIN without clock
        tick(3);
        VIN_OK = 1'b0;
        settle();
        expect_outputs("vin_ok_low_forces_off_without_clock", 0, 1, 0, 0);
        tick(3);
        expect_outputs("vin_ok_low_holds_off_with_clock", 0, 1, 0, 0);

        // Return VIN with EN high
        VIN_OK = 1'b1;
        expect_edge("vin_ok_restart_bias_en", EnableEdges, 1, 0, 0, 0, 0, 1, 0, 0);

        // Reach GOOD with CMP already high
        // GOOD needs two edges in START even when CMP is high at entry.
        tick(1);
        expect_outputs("good_waits_in_start", 1, 0, 0, 0);
        tick(1);
        expect_outputs("good_two_edges_after_start", 1, 0, 1, 0);

        // Report
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a hung run
    initial begin
        #(Period * 1000);
        $display("timeout at %0t", $time);
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
