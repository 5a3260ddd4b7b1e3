// Sequencer reset test

`timescale 1ns / 1ps

// One reset pin, with the clock stopped or running
module reset_case #(
    parameter int Pin = 0,
    parameter bit Running = 1'b0,
    parameter string Name = "case"
);

    localparam int Period = 1000;
    localparam int RstnPin = 0;
    localparam int EnPin = 1;
    localparam int VinOkPin = 2;

    // Outputs as {BIAS_EN, PD, PGOOD, FAULT}
    localparam logic [3:0] Off = 4'b0100;
    localparam logic [3:0] Enabled = 4'b1000;
    localparam logic [3:0] Good = 4'b1010;
    localparam logic [3:0] EnabledFault = 4'b1001;
    localparam logic [3:0] GoodFault = 4'b1011;

    logic CLK;
    logic EN;
    logic RSTN;
    logic VIN_OK;
    logic CMP;
    wire BIAS_EN, PD, PGOOD, FAULT;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    bit watching = 1'b0;
    bit finished = 1'b0;
    bit clock_on = Running;

    ldo_seq dut (
        .CLK(CLK), .EN(EN), .RSTN(RSTN), .VIN_OK(VIN_OK), .CMP(CMP),
        .BIAS_EN(BIAS_EN), .PD(PD), .PGOOD(PGOOD), .FAULT(FAULT)
    );

    // Run the clock
    // Every input, register and a stopped clock start unknown.
    initial CLK = Running ? 1'b0 : 1'bx;

    always begin
        #(Period / 2);
        if (clock_on) CLK = ~CLK;
    end

    // Count unknown outputs
    task automatic watch_outputs();
        if (watching && ^{BIAS_EN, PD, PGOOD, FAULT} === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("%s: unknown output at %0t: BIAS_EN PD PGOOD FAULT = %b",
                         Name, $time, {BIAS_EN, PD, PGOOD, FAULT});
        end
    endtask

    always @(BIAS_EN, PD, PGOOD, FAULT) begin
        #0.001;
        watch_outputs();
    end

    always begin
        #(Period / 100);
        watch_outputs();
    end

    // Judge one check
    task automatic expect_outputs(string step, logic [3:0] want);
        checks++;
        watch_outputs();
        if ({BIAS_EN, PD, PGOOD, FAULT} === want) begin
            $display("check %s_%s ok", Name, step);
        end else begin
            failures++;
            $display("check %s_%s FAILED: BIAS_EN PD PGOOD FAULT = %b, want %b at %0t",
                     Name, step, {BIAS_EN, PD, PGOOD, FAULT}, want, $time);
        end
    endtask

    // Wait for rising edges, then a quarter period
    task automatic edges(int count);
        repeat (count) @(posedge CLK);
        #(Period / 4);
    endtask

    // Drive the reset pin alone
    task automatic drive_reset(logic level);
        RSTN = Pin == RstnPin ? level : 1'b1;
        EN = Pin == EnPin ? level : 1'b1;
        VIN_OK = Pin == VinOkPin ? level : 1'b1;
    endtask

    initial begin
        // Apply reset from the unknown state
        #(2 * Period + Period / 10);
        drive_reset(1'b0);
        CMP = 1'b0;
        #0.001;
        watching = 1'b1;
        expect_outputs("off_at_reset", Off);
        if (!Running) begin
            CLK = 1'b0;
            #(3 * Period);
            expect_outputs("off_with_clock_stopped", Off);
            clock_on = 1'b1;
        end
        edges(5);
        expect_outputs("off_with_clock_running", Off);

        // Release with CMP already high
        // GOOD still takes two edges in START after the synchroniser.
        drive_reset(1'b1);
        CMP = 1'b1;
        edges(2);
        expect_outputs("off_two_edges_after_release", Off);
        edges(1);
        expect_outputs("start_three_edges_after_release", Enabled);
        edges(1);
        expect_outputs("start_four_edges_after_release", Enabled);
        edges(1);
        expect_outputs("good_five_edges_after_release", Good);

        // Lose CMP until FAULT
        CMP = 1'b0;
        edges(66);
        expect_outputs("fault", EnabledFault);
        CMP = 1'b1;
        edges(4);
        expect_outputs("fault_held", GoodFault);

        // Reset again with the clock running
        drive_reset(1'b0);
        #0.001;
        expect_outputs("off_at_second_reset", Off);
        edges(3);
        expect_outputs("off_after_second_reset", Off);
        finished = 1'b1;
    end

endmodule

module reset_test;

    localparam int Period = 1000;

    reset_case #(.Pin(0), .Running(1'b0), .Name("rstn_clock_stopped")) rstn_stopped ();
    reset_case #(.Pin(0), .Running(1'b1), .Name("rstn_clock_running")) rstn_running ();
    reset_case #(.Pin(1), .Running(1'b0), .Name("en_clock_stopped")) en_stopped ();
    reset_case #(.Pin(1), .Running(1'b1), .Name("en_clock_running")) en_running ();
    reset_case #(.Pin(2), .Running(1'b0), .Name("vin_ok_clock_stopped")) vin_ok_stopped ();
    reset_case #(.Pin(2), .Running(1'b1), .Name("vin_ok_clock_running")) vin_ok_running ();

    // Sum the cases
    initial begin
        wait (rstn_stopped.finished && rstn_running.finished && en_stopped.finished
              && en_running.finished && vin_ok_stopped.finished && vin_ok_running.finished);
        $display("checks = %0d", rstn_stopped.checks + rstn_running.checks + en_stopped.checks
                 + en_running.checks + vin_ok_stopped.checks + vin_ok_running.checks);
        $display("failures = %0d", rstn_stopped.failures + rstn_running.failures
                 + en_stopped.failures + en_running.failures + vin_ok_stopped.failures
                 + vin_ok_running.failures);
        $display("unknown_outputs = %0d", rstn_stopped.unknown_outputs
                 + rstn_running.unknown_outputs + en_stopped.unknown_outputs
                 + en_running.unknown_outputs + vin_ok_stopped.unknown_outputs
                 + vin_ok_running.unknown_outputs);
        $finish;
    end

    // Stop a hung run
    initial begin
        #(Period * 1000);
        $display("bench timed out at %0t", $time);
        $finish;
    end

endmodule
