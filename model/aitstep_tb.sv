// Aitstep model testbench

`timescale 1ns / 1ps

module aitstep_tb;

    // 0.0005 LSB
    localparam real TOLERANCE = 10e-6;

    real vdd = 3.3;
    real vcore = 1.2;
    real vref = 1.2;
    logic [5:0] d = 0;
    real vout;
    real expected[0:63];
    integer checks = 0;
    integer errors = 0;

    aitstep dut (.vdd(vdd), .vcore(vcore), .vref(vref), .d(d), .vout(vout));

    // Read the follower's output at each tap, which is the level of that
    // code at the nominal reference.
    task automatic read_levels;
        reg [8*256-1:0] path, line;
        reg [8*32-1:0] key;
        reg [63:0] seen;
        integer file, count, index;
        real first, second;
        if (!$value$plusargs("aitstep_params=%s", path))
            path = "aitstep.params";
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "aitstep_tb: cannot open %0s", path);
        seen = 0;
        while (!$feof(file)) begin
            line = 0;
            key = 0;
            count = $fgets(line, file);
            count = $sscanf(line, "%s %d %f %f", key, index, first, second);
            if (key == "follower" && count == 4 && index >= 0 && index < 64) begin
                expected[index] = second;
                seen[index] = 1;
            end
        end
        $fclose(file);
        if (!(&seen))
            $fatal(1, "aitstep_tb: %0s lacks follower levels %h", path, ~seen);
    endtask

    task automatic check(input real value, input real want, input [8*48-1:0] what);
        checks = checks + 1;
        if (!(value >= want - TOLERANCE && value <= want + TOLERANCE)) begin
            errors = errors + 1;
            $display("ERROR: %0s: vout %.6f V, expected %.6f V", what, value, want);
        end
    endtask

    // Hold a code until settled and check its level.
    task automatic hold(input integer code);
        reg [8*48-1:0] label;
        d = code;
        #20000;
        $sformat(label, "code %0d", code);
        check(vout, expected[code], label);
    endtask

    initial begin : run
        integer code;
        read_levels();
        #1;

        // every code up, then every code down
        $display("aitstep_tb: codes 0 to 63 and back");
        for (code = 0; code < 64; code = code + 1)
            hold(code);
        for (code = 63; code >= 0; code = code - 1)
            hold(code);

        // Code 0 while vcore is below its range, whatever the bits.
        $display("aitstep_tb: supplies");
        hold(45);
        vcore = 0.5;
        #20000;
        check(vout, expected[0], "code 45 without vcore");
        vcore = 1.2;
        #20000;
        check(vout, expected[45], "code 45 with vcore back");

        // no output without vdd
        vdd = 2.0;
        #20000;
        check(vout, 0.0, "code 45 without vdd");
        vdd = 3.3;
        #20000;
        check(vout, expected[45], "code 45 with vdd back");

        // Unknown bits give no number.
        $display("aitstep_tb: unknown bits");
        d = 6'bx;
        #100;
        checks = checks + 1;
        if (vout == vout) begin
            errors = errors + 1;
            $display("ERROR: unknown bits give vout %.6f V, expected no number", vout);
        end
        hold(17);

        $display("aitstep_tb: %0d checks, %0d errors", checks, errors);
        if (errors != 0)
            $fatal(1, "aitstep_tb: FAIL");
        $display("aitstep_tb: PASS");
        $finish;
    end

endmodule
