`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam realtime HALF_PERIOD = 25.0;
    localparam int CYCLES = 14;

    logic       fclk = 1'bx;
    logic       rst_n = 1'bx;
    logic       trim = 1'bx;
    logic       decision = 1'bx;
    logic [4:0] code;
    logic       done;

    trim_sar dut (.fclk, .rst_n, .trim, .decision, .code, .done);

    int unknown_outputs = 0;
    int reset_checks = 0;

    task automatic count_unknown(input string when);
        int unknown;
        unknown = 0;
        foreach (code[bit_index])
            unknown += $isunknown(code[bit_index]);
        unknown += $isunknown(done);
        reset_checks++;
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("unknown: %0d output bits %s (code %b done %b) at %0t", unknown, when, code, done, $time);
    endtask

    initial begin
        #10.0;

        // reset asserted with every other input unknown, the clock too
        rst_n = 1'b0;
        #1.0;
        count_unknown("after reset is asserted");
        repeat (2) begin
            fclk = 1'b1;
            #HALF_PERIOD;
            count_unknown("with the clock unknown under reset");
            fclk = 1'bx;
            #HALF_PERIOD;
        end

        // inputs driven, then reset released
        fclk = 1'b0;
        trim = 1'b0;
        decision = 1'b0;
        #HALF_PERIOD;
        count_unknown("with the inputs driven under reset");
        rst_n = 1'b1;
        #1.0;
        count_unknown("after reset is released");

        // a few FCLK cycles with a search started by TRIM
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            if (cycle == 2)
                trim = 1'b1;
            decision = cycle[0];
            #HALF_PERIOD;
            fclk = 1'b1;
            #1.0;
            count_unknown($sformatf("after FCLK cycle %0d", cycle));
            #(HALF_PERIOD - 1.0);
            fclk = 1'b0;
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_checks = %0d", reset_checks);
        $finish;
    end

endmodule
