// Wake-up sequencer

module ldo_seq (
    input  logic CLK,
    input  logic EN,
    input  logic RSTN,
    input  logic VIN_OK,
    input  logic CMP,
    output logic BIAS_EN,
    output logic PD,
    output logic PGOOD,
    output logic FAULT
);

    // Combine the resets
    // One AND of three pins has no reconvergent path, so it cannot glitch
    // while only one input moves. VIN_OK low holds OFF as EN low does.
    // A runt pulse that resets some registers and not others is cleared by GOOD and PGOOD both depending on active.
    // Release is safe because, apart from the first flop of each
    // synchroniser, every register sees its reset value at D until
    // enable_sync rises.
    logic reset_n;
    assign reset_n = EN & RSTN & VIN_OK;

    logic enable_meta, enable_sync;
    logic compare_meta, compare_sync;
    logic active, confirm, good;
    logic [5:0] low_count;
    logic counting;

    // Synchronise enable
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= EN;
            enable_sync <= enable_meta;
        end
    end

    // Synchronise comparator
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            compare_meta <= 1'b0;
            compare_sync <= 1'b0;
        end else begin
            compare_meta <= CMP;
            compare_sync <= compare_meta;
        end
    end

    // Step through OFF, START and GOOD
    // A synchronised CMP loss clears good, so GOOD is entered again only
    // after two confirmed samples, as at the first confirmation.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            active  <= 1'b0;
            confirm <= 1'b0;
            good    <= 1'b0;
        end else begin
            active  <= enable_sync;
            confirm <= active & compare_sync;
            good    <= active & confirm & compare_sync;
        end
    end

    // Count cycles without regulation
    assign counting = active & ~compare_sync;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            low_count <= 6'd0;
            FAULT     <= 1'b0;
        end else begin
            low_count <= counting ? low_count + 6'd1 : 6'd0;
            FAULT     <= FAULT | (counting & (low_count == 6'd63));
        end
    end

    // Drive outputs
    // PGOOD takes the raw CMP so that it falls even with CLK stopped.
    // Both synchroniser stages hold it low from the first edge that samples a
    // loss until good has cleared, so a loss shorter than the synchroniser
    // cannot raise PGOOD again before the confirmation. compare_meta can be
    // unsettled only just after an edge at which CMP moved, and then CMP or
    // compare_sync already holds PGOOD low, except at the end of a loss that
    // no earlier edge sampled, where it can only lengthen that low pulse.
    assign BIAS_EN = active;
    assign PD      = ~active;
    assign PGOOD   = active & good & compare_sync & compare_meta & CMP;

endmodule
