// Aitstep real-number model

`timescale 1ns / 1ps

module aitstep (
    input  real        vdd,
    input  real        vcore,
    input  real        vref,
    input  logic [5:0] d,
    output real        vout
);

    // operating range of the specification
    localparam real VDD_MIN = 3.0;
    localparam real VCORE_MIN = 1.08;

    // integration step, 1 ns
    localparam real STEP = 1e-9;

    // block figures from the parameter file
    real vref_nominal, vtop;
    real tap[0:63];
    real follower_in[0:63], follower_out[0:63];
    real slew_rise, slew_fall;
    real tau_low, tau_mid, tau_high, tau_zero, tau_floor;
    real lag_low, lag_mid, lag_high, lag_zero, lag_floor, lag_rise;

    // state of the output
    real level, target, tau, lag, changed, reference;
    integer code, previous;
    bit powered;

    // Read the parameter file named by +aitstep_params=, and stop on any
    // missing or malformed entry.
    task automatic read_parameters;
        reg [8*256-1:0] path, line;
        reg [8*32-1:0] key;
        integer file, index, count;
        real first, second;
        reg [63:0] seen_tap, seen_follower;
        reg [14:0] seen;

        if (!$value$plusargs("aitstep_params=%s", path))
            path = "aitstep.params";
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "aitstep: cannot open parameter file %0s", path);

        seen = 0;
        seen_tap = 0;
        seen_follower = 0;
        while (!$feof(file)) begin
            line = 0;
            key = 0;
            count = $fgets(line, file);
            count = $sscanf(line, "%s", key);

            // skip blank lines, comments and the corner's name
            if (count < 1 || key == "#" || key == "corner")
                continue;

            if (key == "tap") begin
                count = $sscanf(line, "%s %d %f", key, index, first);
                if (count != 3 || index < 0 || index > 63)
                    $fatal(1, "aitstep: malformed line in %0s: %0s", path, line);
                tap[index] = first;
                seen_tap[index] = 1;
            end else if (key == "follower") begin
                count = $sscanf(line, "%s %d %f %f", key, index, first, second);
                if (count != 4 || index < 0 || index > 63)
                    $fatal(1, "aitstep: malformed line in %0s: %0s", path, line);
                follower_in[index] = first;
                follower_out[index] = second;
                seen_follower[index] = 1;
            end else begin
                count = $sscanf(line, "%s %f", key, first);
                if (count != 2)
                    $fatal(1, "aitstep: malformed line in %0s: %0s", path, line);
                if (key == "vref_nominal")      begin vref_nominal = first; seen[0] = 1; end
                else if (key == "vtop")         begin vtop = first;         seen[1] = 1; end
                else if (key == "slew_rise")    begin slew_rise = first;    seen[2] = 1; end
                else if (key == "slew_fall")    begin slew_fall = first;    seen[3] = 1; end
                else if (key == "tau_low")      begin tau_low = first;      seen[4] = 1; end
                else if (key == "tau_mid")      begin tau_mid = first;      seen[5] = 1; end
                else if (key == "tau_high")     begin tau_high = first;     seen[6] = 1; end
                else if (key == "tau_zero")     begin tau_zero = first;     seen[7] = 1; end
                else if (key == "lag_low")      begin lag_low = first;      seen[8] = 1; end
                else if (key == "lag_mid")      begin lag_mid = first;      seen[9] = 1; end
                else if (key == "lag_high")     begin lag_high = first;     seen[10] = 1; end
                else if (key == "lag_zero")     begin lag_zero = first;     seen[11] = 1; end
                else if (key == "lag_rise")     begin lag_rise = first;     seen[12] = 1; end
                else if (key == "tau_floor")    begin tau_floor = first;    seen[13] = 1; end
                else if (key == "lag_floor")    begin lag_floor = first;    seen[14] = 1; end
                else $fatal(1, "aitstep: unknown parameter '%0s' in %0s", key, path);
            end
        end
        $fclose(file);

        if (!(&seen) || !(&seen_tap) || !(&seen_follower))
            $fatal(1, "aitstep: %0s misses parameters (scalars %h, taps %h, follower %h)",
                   path, seen, seen_tap, seen_follower);
        if (slew_rise <= 0.0 || slew_fall <= 0.0 || tau_low <= 0.0 || tau_mid <= 0.0
                || tau_high <= 0.0 || tau_zero <= 0.0 || tau_floor <= 0.0)
            $fatal(1, "aitstep: slew rates and time constants in %0s must be positive", path);
        for (index = 1; index < 64; index = index + 1)
            if (follower_in[index] <= follower_in[index - 1])
                $fatal(1, "aitstep: follower input levels in %0s do not rise at %0d", path, index);
    endtask

    // follower DC transfer, linear between the measured tap levels
    function automatic real follow(input real input_level);
        integer index;
        begin
            index = 1;
            while (index < 63 && input_level > follower_in[index])
                index = index + 1;
            follow = follower_out[index - 1]
                + (follower_out[index] - follower_out[index - 1])
                * (input_level - follower_in[index - 1])
                / (follower_in[index] - follower_in[index - 1]);
        end
    endfunction

    // time constant of the region of a code
    function automatic real region_tau(input integer level_code);
        region_tau = level_code <= 3 ? tau_low : level_code <= 31 ? tau_mid : tau_high;
    endfunction

    function automatic real region_lag(input integer level_code);
        region_lag = level_code <= 3 ? lag_low : level_code <= 31 ? lag_mid : lag_high;
    endfunction

    // Start at code 0, settled, then move the output by one step at a
    // time, or wait for an input once it has settled.
    initial begin : integrate
        integer next;
        bit moved;
        real rate;

        read_parameters();
        code = 0;
        previous = 0;
        level = follow(0.0);
        target = level;
        reference = vref;
        powered = 1;
        tau = tau_low;
        lag = 0.0;
        changed = 0.0;
        vout = level;

        forever begin
            // The level shifters hold code 0 while vcore is below its range.
            if ($isunknown(d))
                next = -1;
            else if (vcore < VCORE_MIN)
                next = 0;
            else
                next = d;

            // new code: time constant and dead time
            moved = next != code;
            if (moved) begin
                if (code < 0)
                    level = 0.0;
                previous = code;
                code = next;
                changed = $realtime * 1e-9;
                tau = region_tau(code);
                lag = region_lag(code);
                if (previous == 0 && code > 0) begin
                    // The first-stage output rests on its clamp at code 0 and
                    // must come off it before vout moves.
                    if (code <= 3) begin
                        tau = tau_zero;
                        lag = lag_zero;
                    end else
                        lag = lag_rise;
                end else if (code == 0) begin
                    // Code 0 lies below the output stage's floor, where the
                    // output NMOS runs into triode and the loop gain falls.
                    tau = tau_floor;
                    lag = lag_floor;
                end
            end

            // new code, reference or supply state: target
            if (code >= 0 && (moved || vref != reference || powered != (vdd >= VDD_MIN))) begin
                reference = vref;
                powered = vdd >= VDD_MIN;
                target = follow(tap[code] * (vtop + vref - vref_nominal));
            end

            // slew-limited first-order approach after the dead time
            if (code < 0)
                level = $bitstoreal(64'h7ff8000000000000);
            else if (!powered)
                level = 0.0;
            else if ($realtime * 1e-9 - changed >= lag) begin
                rate = (target - level) / tau;
                if (rate > slew_rise)
                    level = level + slew_rise * STEP;
                else if (rate < -slew_fall)
                    level = level - slew_fall * STEP;
                else if (level - target < 1e-9 && target - level < 1e-9)
                    level = target;
                else
                    level = target + (level - target) * $exp(-STEP / tau);
            end
            vout = level;

            if (code < 0 || !powered || level == target)
                @(d or vcore or vref or vdd);
            else
                #1;
        end
    end

endmodule
