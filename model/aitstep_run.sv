// Aitstep model runs for the model bench

`timescale 1ns / 1ps

module aitstep_run;

    // sine record: 7 cycles of 10 kHz in 1000 updates of 700 ns
    localparam integer SAMPLES = 1000;
    localparam integer CYCLES = 7;
    localparam integer UPDATE_NS = 700;

    real vdd = 3.3;
    real vcore = 1.2;
    real vref = 1.2;
    logic [5:0] d = 0;
    real vout;

    aitstep dut (.vdd(vdd), .vcore(vcore), .vref(vref), .d(d), .vout(vout));

    // Hold each code for 1 us and then until vout stops moving, and print
    // its level.
    task automatic levels;
        integer code, waited;
        real last;
        for (code = 0; code < 64; code = code + 1) begin
            d = code;
            #1000;
            waited = 0;
            last = -1.0;
            while (vout != last) begin
                if (waited == 1000)
                    $fatal(1, "aitstep_run: code %0d still moves after 1 ms", code);
                last = vout;
                #1000;
                waited = waited + 1;
            end
            $display("level %0d %.9e", code, vout);
        end
    endtask

    // Step the code and print vout every 2 ns for 10 us after the edge.
    task automatic step(input integer from, input integer to);
        integer index;
        d = from;
        #20000;
        $display("edge %0d %0d %.9e", from, to, $realtime * 1e-9);
        $display("wave %.9e %.9e", $realtime * 1e-9, vout);
        d = to;
        for (index = 0; index < 5000; index = index + 1) begin
            #2;
            $display("wave %.9e %.9e", $realtime * 1e-9, vout);
        end
    endtask

    // Play a coherent sine and print vout just before each update.
    task automatic sine;
        integer index;
        real phase;
        for (index = 0; index < SAMPLES + 16; index = index + 1) begin
            phase = 2.0 * 3.14159265358979 * CYCLES * index / SAMPLES;
            d = $rtoi(31.5 + 31.5 * $sin(phase) + 0.5);
            #(UPDATE_NS - 1);
            // the first 16 updates bring vout off its start
            if (index >= 16)
                $display("sample %0d %.9e", index - 16, vout);
            #1;
        end
    endtask

    initial begin : run
        reg [8*16-1:0] mode;
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "aitstep_run: no +mode= given");
        #1;
        if (mode == "levels")
            levels();
        else if (mode == "steps") begin
            step(0, 63);
            step(63, 0);
            step(0, 1);
            step(1, 0);
        end else if (mode == "sine")
            sine();
        else
            $fatal(1, "aitstep_run: unknown mode %0s", mode);
        $display("done");
        $finish;
    end

endmodule
