// BISQ code register

`timescale 1ns / 1ps

module bisq_ctrl (
    input  logic       rst_n,
    input  logic       csn,
    input  logic       sclk,
    input  logic       sdi,
    output logic [5:0] q,
    output logic [3:0] f
);

    localparam logic [3:0] FrameBits = 4'd10;

    logic [9:0] shift;
    logic [3:0] count;
    logic       sample_tag;
    logic       frame_tag;

    // The count is never cleared by csn itself, because such a clear would race the
    // apply flops on the rising edge of csn. Each rising csn edge sets frame_tag unequal
    // to sample_tag instead, and the first sclk edge of the next frame sees the
    // difference and restarts the count.

    // Shift and count the bits
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift      <= '0;
            count      <= '0;
            sample_tag <= 1'b0;
        end else begin
            shift      <= {shift[8:0], sdi};
            sample_tag <= frame_tag;
            if (sample_tag != frame_tag)
                count <= 4'd1;
            else if (count <= FrameBits)
                count <= count + 4'd1;
        end
    end

    // Apply a complete frame
    always_ff @(posedge csn or negedge rst_n) begin
        if (!rst_n) begin
            q         <= 6'd0;
            f         <= 4'd8;
            frame_tag <= 1'b1;
        end else begin
            frame_tag <= ~sample_tag;
            if (count == FrameBits)
                {q, f} <= shift;
        end
    end

endmodule
