// BISQ code register reset test

`timescale 1ns / 1ps

module bisq_ctrl_reset_tb;

    localparam real Period = 20.0;

    logic       rst_n = 1'bx;
    logic       csn = 1'bx;
    logic       sclk = 1'bx;
    logic       sdi = 1'bx;
    logic [5:0] q;
    logic [3:0] f;

    bisq_ctrl dut (.*);

    int unknown_outputs = 0;
    int checks = 0;

    // Count unknown output bits
    task automatic check(string where);
        int unknown;
        unknown = 0;
        for (int i = 0; i < 6; i++)
            if ($isunknown(q[i]))
                unknown++;
        for (int i = 0; i < 4; i++)
            if ($isunknown(f[i]))
                unknown++;
        unknown_outputs += unknown;
        checks++;
        if (unknown > 0)
            $display("FAIL %s: %0d unknown outputs, q=%b f=%b", where, unknown, q, f);
    endtask

    initial begin
        // Assert reset with every other input unknown
        #(Period) rst_n = 1'b0;
        #(Period / 2) check("reset asserted, inputs unknown");

        // Clock both domains with unknown data in reset
        repeat (3) begin
            #(Period / 2) sclk = 1'b1;
            csn = 1'b0;
            #(Period / 2) sclk = 1'b0;
            csn = 1'b1;
        end
        #(Period / 2) check("clocked in reset");

        // Release reset with the bus idle
        #(Period) rst_n = 1'b1;
        #(Period) check("reset released");

        // Send three unknown bits, a cut frame
        csn = 1'b0;
        repeat (3) begin
            #(Period / 2) sclk = 1'b1;
            #(Period / 2) sclk = 1'b0;
        end
        #(Period / 2) csn = 1'b1;
        #(Period) check("cut frame of unknown bits");

        // Send an empty frame
        csn = 1'b0;
        #(Period) csn = 1'b1;
        #(Period) check("empty frame");

        $display("%0d checks of ten outputs", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
