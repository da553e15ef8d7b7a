`timescale 1ns / 1ps

module trim_sar_tb;

    localparam int FRAMES = 27;
    localparam int HOLD = 11;
    localparam int RAIL = 2;
    localparam int PRINTED_MISSES = 40;

    logic       fclk = 1'b0;
    logic       rst_n = 1'b1;
    logic       trim = 1'b0;
    logic       decision = 1'b0;
    logic [4:0] code;
    logic       done;

    trim_sar dut (.fclk, .rst_n, .trim, .decision, .code, .done);

    int failures = 0;
    int checks = 0;
    int cases = 0;
    int case_index = 0;
    int frame = 0;

    // case data from the table
    int         kind, null_mlsb, offset_uv;
    int         final_code [2];
    int         low_code [2];
    int         high_code [2];
    int         limit_uv [2];
    logic [63:0] masks [FRAMES];
    int         residual_uv [64];

    realtime frame_ns, strobe_ns, fclk_ns;
    realtime last_fclk = -1.0;
    bit      running = 1'b0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= PRINTED_MISSES)
                $display("miss case %0d frame %0d (null %0d mLSB, offset %0d uV): %s, code %b done %b",
                         case_index, frame, null_mlsb, offset_uv, what, code, done);
        end
    endtask

    task automatic read_failed(input string what);
        $display("error: table unreadable at case %0d: %s", case_index, what);
        $fatal(1);
    endtask

    // outputs may move only with an FCLK edge or the reset
    always @(code or done) begin
        if (running && rst_n)
            check($realtime == last_fclk, "output moved between FCLK edges");
    end

    function automatic bit bounded(input int value, input int limit);
        return value <= limit && value >= -limit;
    endfunction

    // checks on the state that the last FCLK left, by edges since the search started
    task automatic check_frame(input int search, input int step, inout logic [4:0] held,
                               inout logic [4:0] previous);
        int trials;
        trials = step / 2;
        if (step == 0) begin
            check(code == 5'b10000, "search did not start from 10000");
            check(!done, "DONE high at the start of a search");
        end else if (step < 10) begin
            check(!done, "DONE high before the fifth compare frame");
            if (step % 2)
                check(code == previous, "code moved at the edge that ends a settle frame");
            if (trials == 0)
                check(code == 5'b10000, "code left 10000 before the first compare frame");
            else
                check((code & ((5'b10000 >> (trials - 1)) - 5'd1)) == (5'b10000 >> trials), "trial bits wrong");
        end else if (step == 10) begin
            check(done, "DONE low after the fifth compare frame");
            check(code == final_code[search], $sformatf("code differs from the model's search (%0d)", final_code[search]));
            check(code >= low_code[search] && code <= high_code[search],
                  $sformatf("code outside %0d to %0d for this null", low_code[search], high_code[search]));
            if (kind != RAIL)
                check(bounded(residual_uv[{done, code}], limit_uv[search]),
                      $sformatf("residual %0d uV beyond %0d uV", residual_uv[{done, code}], limit_uv[search]));
            held = code;
        end else begin
            check(done, "DONE fell after the search");
            check(code == held, "code moved after the search");
        end
        previous = code;
    endtask

    initial begin
        string path;
        int    fd, count, total, frames, strobe_ps, fclk_ps, frame_ps;
        logic [4:0] held, previous;
        realtime edge_ns;

        if (!$value$plusargs("table=%s", path)) begin
            $display("error: no +table");
            $fatal(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        count = $fscanf(fd, "%d %d %d %d %d", frame_ps, strobe_ps, fclk_ps, total, frames);
        if (count != 5 || frames != FRAMES || total < 1)
            read_failed("header");
        frame_ns  = frame_ps / 1000.0;
        strobe_ns = strobe_ps / 1000.0;
        fclk_ns   = fclk_ps / 1000.0;

        // FCLK rises early in each frame and takes the previous frame's decision
        edge_ns = fclk_ns - frame_ns;
        if (edge_ns <= 0.0 || edge_ns + 3.0 >= 10.0)
            read_failed("FCLK must rise in the first 7 ns of the frame after the strobe");

        // reset, then the state it leaves
        rst_n = 1'b0;
        #(frame_ns / 2);
        rst_n = 1'b1;
        #(frame_ns / 2);
        running = 1'b1;
        check(code == 5'b10000 && !done, "reset state not 10000 with DONE low");

        for (case_index = 0; case_index < total; case_index++) begin
            count = $fscanf(fd, "%d %d %d", kind, null_mlsb, offset_uv);
            for (int search = 0; search < 2; search++)
                count += $fscanf(fd, "%d %d %d %d", final_code[search], low_code[search], high_code[search],
                                 limit_uv[search]);
            if (count != 11)
                read_failed("expectations");
            for (int index = 0; index < frames; index++)
                if ($fscanf(fd, "%h", masks[index]) != 1)
                    read_failed("decision masks");
            for (int index = 0; index < 64; index++)
                if ($fscanf(fd, "%d", residual_uv[index]) != 1)
                    read_failed("residuals");

            for (frame = 0; frame < frames; frame++) begin
                #edge_ns;
                last_fclk = $realtime;
                fclk = 1'b1;
                #0.5;
                if (frame >= 1 && frame <= 11)
                    check_frame(0, frame - 1, held, previous);
                else if (frame >= 14 && frame <= 24)
                    check_frame(1, frame - 14, held, previous);
                else if (frame != 0 || case_index > 0)
                    check_frame(0, HOLD, held, previous);
                #1.5;
                fclk = 1'b0;

                // TRIM rises in frames 0 and 13 and falls in frames 11 and 24
                #(10.0 - edge_ns - 2.0);
                if (frame == 0 || frame == 13)
                    trim = 1'b1;
                else if (frame == 11 || frame == 24)
                    trim = 1'b0;

                // the pixel decides at the strobe on the code and half cell of this frame
                #(strobe_ns - 10.0);
                decision = masks[frame][{done, code}];
                #(frame_ns - strobe_ns);
            end
            cases++;
        end

        #edge_ns;
        last_fclk = $realtime;
        fclk = 1'b1;
        #0.5;
        frame = 0;
        check_frame(0, HOLD, held, previous);

        $fclose(fd);
        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
