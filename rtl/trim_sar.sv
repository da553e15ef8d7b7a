`timescale 1ns / 1ps

module trim_sar (
    input  logic       fclk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic       decision,
    output logic [4:0] code,
    output logic       done
);

    logic [4:0] trial;
    logic       trim_last;
    logic       compare;

    // each trial spans two frames: the code set at one edge settles through the rest of that frame,
    // whose decision is ignored, and the decision of the next frame (the compare frame) is taken
    always_ff @(posedge fclk or negedge rst_n) begin
        if (!rst_n) begin
            code      <= 5'b10000;
            trial     <= 5'b00000;
            done      <= 1'b0;
            trim_last <= 1'b0;
            compare   <= 1'b0;
        end else begin
            trim_last <= trim;

            if (trial != 5'b00000) begin
                compare <= !compare;

                // decision high: OUT10 above OUTR, so the trial bit sinks too little and stays
                if (compare) begin
                    code  <= (decision ? code : code & ~trial) | (trial >> 1);
                    trial <= trial >> 1;
                    done  <= trial == 5'b00001;
                end
            end else if (trim && !trim_last) begin
                code    <= 5'b10000;
                trial   <= 5'b10000;
                done    <= 1'b0;
                compare <= 1'b0;
            end
        end
    end

endmodule
