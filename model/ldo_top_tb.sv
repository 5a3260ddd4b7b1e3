// notaf_ldo model testbench for the comparison runs

`timescale 1ns / 1ps

module ldo_top_tb;

    real vin, vref, iload, vout;
    real vdd, vddd;
    logic en, rstn, clk;
    logic pgood, fault;
    string scenario, path;
    integer file, sample;
    real stop_ns, step_start_ns, step_amps;

    ldo_top dut (
        .VIN(vin), .VREF(vref), .ILOAD(iload),
        .EN(en), .RSTN(rstn), .CLK(clk),
        .VOUT(vout), .PGOOD(pgood), .FAULT(fault)
    );

`ifdef MODEL_PARAMS
    `include "model_params.svh"
`endif

    // Read the case
    initial begin
        if (!$value$plusargs("case=%s", scenario) || !$value$plusargs("out=%s", path)
                || !$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vddd=%f", vddd)) begin
            $display("error: give +case=, +out=, +vdd= and +vddd=");
            $finish;
        end
        if (!$value$plusargs("step_amps=%f", step_amps))
            step_amps = 990e-6;
        if (scenario != "wake" && scenario != "ramp" && scenario != "step") begin
            $display("error: unknown case %s", scenario);
            $finish;
        end
    end

    // Run the clock at 1 MHz, first rising edge at 0.5 us
    initial begin
        clk = 1'b0;
        #500;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    // Drive the supplies and EN
    initial begin
        vref = 1.0;
        rstn = 1'b1;
        #0;
        if (scenario == "wake") begin
            vin = vdd;
            en = 1'b0;
            stop_ns = 40000.0;
            #5000 en = 1'b1;
        end else if (scenario == "ramp") begin
            vin = 0.0;
            en = 1'b1;
            stop_ns = 48000.0;
            for (int i = 1; i <= 2000; i++) begin
                #10 vin = vdd * i / 2000.0;
            end
        end else begin
            vin = vdd;
            en = 1'b1;
            stop_ns = 80000.0;
        end
    end

    // Draw the benches' resistive load, and in the step case step_amps more from 60 us in 5 us
    initial begin
        step_start_ns = 60000.0;
        iload = 0.0;
    end

    always #5 begin
        if (scenario == "step") begin
            iload = vout / 120e3;
            if ($realtime > step_start_ns)
                iload = iload + step_amps * ($realtime - step_start_ns < 5000.0
                    ? ($realtime - step_start_ns) / 5000.0 : 1.0);
        end else begin
            iload = vout / 1.2e3;
        end
    end

    // Write the waveforms every 10 ns
    initial begin
        #1;
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("error: cannot write %s", path);
            $finish;
        end
        $fdisplay(file, "time vin vout pgood en vddd");
        for (sample = 0; sample * 10.0 <= stop_ns; sample++) begin
            $fdisplay(file, "%e %e %e %e %e %e", $realtime * 1e-9, vin, vout,
                pgood === 1'b1 ? vddd : 0.0, en === 1'b1 ? vddd : 0.0, vddd);
            #10;
        end
        $fclose(file);
        $display("wrote %s", path);
        $finish;
    end

endmodule
