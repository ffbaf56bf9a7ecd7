// BISQ code register testbench

`timescale 1ns / 1ps

module bisq_ctrl_tb;

    // Frame timing at 50 MHz sclk
    localparam real Period = 20.0;
    localparam real Half = Period / 2;
    localparam real CsnHigh = Period;
    localparam int RandomFrames = 4000;
    localparam int MaxBits = 40;

    logic       rst_n = 1'bx;
    logic       csn = 1'b1;
    logic       sclk = 1'b0;
    logic       sdi = 1'bx;
    logic [5:0] q;
    logic [3:0] f;

    bisq_ctrl dut (.*);

    // Reference model
    logic [5:0] model_q;
    logic [3:0] model_f;
    logic [9:0] model_shift;
    int         model_bits;

    int seed = 1931;
    int failures = 0;
    int frames = 0;
    int valid_frames = 0;
    int short_frames = 0;
    int long_frames = 0;
    int reset_frames = 0;

    task automatic model_reset();
        model_q = 6'd0;
        model_f = 4'd8;
        model_bits = 0;
    endtask

    task automatic check(string where);
        if (q !== model_q || f !== model_f) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s at %0t ns: q=%b f=%b, expected q=%b f=%b",
                         where, $time, q, f, model_q, model_f);
        end
    endtask

    function automatic int random_below(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // Send one frame of the given length
    // A reset pulse starts before rising edge reset_at and holds for reset_bits edges.
    task automatic send_frame(int bits, int reset_at, int reset_bits, real gap);
        logic [MaxBits-1:0] data;
        for (int i = 0; i < MaxBits; i++)
            data[i] = random_below(2);

        check("before frame");
        csn = 1'b0;
        sdi = data[bits > 0 ? bits - 1 : 0];
        #(Half);

        for (int i = 0; i < bits; i++) begin
            if (i == reset_at) begin
                #(Half / 2) rst_n = 1'b0;
                #(Half / 2) model_reset();
                check("in reset");
            end
            if (reset_at >= 0 && i == reset_at + reset_bits) begin
                #(Half) rst_n = 1'b1;
                #(Half);
            end

            sclk = 1'b1;
            if (rst_n) begin
                model_shift = {model_shift[8:0], data[bits - 1 - i]};
                if (model_bits <= 10)
                    model_bits++;
            end
            #(Half);
            sclk = 1'b0;
            check("during frame");
            sdi = i + 1 < bits ? data[bits - 2 - i] : 1'bx;
            if (i + 1 < bits)
                #(Half);
        end

        // Release a reset that outlasts the frame
        if (!rst_n) begin
            #(Half) rst_n = 1'b1;
            #(Half);
        end

        csn = 1'b1;
        if (model_bits == 10)
            {model_q, model_f} = model_shift;
        model_bits = 0;
        #(Half);
        check("after frame");
        #(gap - Half);
    endtask

    // Pick the gap to the next frame, half of them back to back
    function automatic real next_gap();
        return random_below(2) ? CsnHigh : CsnHigh + Period * random_below(10);
    endfunction

    initial begin
        real gap;
        int bits;
        int kind;
        int reset_at;

        // Assert reset after power-up
        model_reset();
        model_shift = '0;
        #1 rst_n = 1'b0;
        #(Period);
        check("after power-up reset");
        rst_n = 1'b1;
        #(Period);

        // Every short and long length once
        $display("sending every length from 0 to %0d bits", MaxBits);
        for (bits = 0; bits <= MaxBits; bits++) begin
            send_frame(bits, -1, 0, next_gap());
            send_frame(10, -1, 0, next_gap());
        end

        // Random frames
        $display("sending %0d random frames", RandomFrames);
        for (int n = 0; n < RandomFrames; n++) begin
            kind = random_below(100);
            gap = next_gap();
            if (kind < 50) begin
                send_frame(10, -1, 0, gap);
                valid_frames++;
            end else if (kind < 70) begin
                send_frame(random_below(10), -1, 0, gap);
                short_frames++;
            end else if (kind < 85) begin
                send_frame(11 + random_below(MaxBits - 10), -1, 0, gap);
                long_frames++;
            end else begin
                bits = 1 + random_below(MaxBits);
                reset_at = random_below(bits);
                send_frame(bits, reset_at, random_below(4), gap);
                reset_frames++;
            end
            frames++;
            if (frames % 1000 == 0)
                $display("  %0d frames, %0d failures so far", frames, failures);
        end

        $display("random frames: %0d of ten bits, %0d short, %0d long, %0d cut by reset",
                 valid_frames, short_frames, long_frames, reset_frames);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
