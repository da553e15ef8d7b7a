`timescale 1ns / 1ps

module trim_sar_routed_tb;

    logic       fclk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim = 1'b0;
    logic       decision = 1'b0;
    logic [4:0] code, code_routed;
    logic       done, done_routed;
    int         mismatches = 0;
    int         compared = 0;
    int         seed = 11;

    trim_sar        rtl    (.fclk, .rst_n, .trim, .decision, .code, .done);
    trim_sar_routed routed (.fclk, .rst_n, .trim, .decision, .code(code_routed), .done(done_routed));

    always #25 fclk = ~fclk;

    initial begin
        repeat (2) @(negedge fclk);
        rst_n = 1'b1;
        repeat (4000) begin
            @(negedge fclk);
            if (code !== code_routed || done !== done_routed) mismatches++;
            compared++;
            decision = $random(seed);
            trim = ($random(seed) % 8) == 0;
            rst_n = ($random(seed) % 200) != 0;
        end
        $display("compared %0d", compared);
        $display("mismatches %0d", mismatches);
        $finish;
    end

endmodule
