// ============================================================================
// channel_equations.sv  block equations and figures of the channel model
// ============================================================================
`timescale 1ns/1ps

package channel_equations;

    // ------------------------------------------------------------------------
    // Timing of the ramp and its decisions
    // ------------------------------------------------------------------------
    // The ramp is released on a rising clock edge and the latch decides on
    // each falling edge after it.
    localparam real CLOCK_NS    = 1000.0;
    localparam real FIRST_NS    = 500.0;
    localparam int  DECISIONS   = 256;

    // ------------------------------------------------------------------------
    // Figures, read from a parameter file
    // ------------------------------------------------------------------------
    string corner        = "";
    real   gain_wide     = 0.0;
    real   offset_wide   = 0.0;
    real   gain_fine     = 0.0;
    real   settling      = 0.0;
    real   centring[32];
    bit    centring_known[32];
    real   trip_held[3];
    real   trip_error[3];
    real   delay_ns      = 0.0;
    real   ramp_step_ns  = 0.0;
    real   ramp_table[];

    task automatic fail(input string path, input string what);
        $fatal(1, "%s: %s", path, what);
    endtask

    task automatic read_real(input int file, input string path, input string key, output real value);
        if ($fscanf(file, "%f", value) != 1)
            fail(path, {"no number after ", key});
    endtask

    // An array element given to read_real as its output crashes Icarus 13,
    // so each number goes through value, and $fgets into a string crashes it
    // too, so a comment line is read into a vector.
    // Every figure but centring must appear exactly once, and comparator_trip
    // three times; a missing, repeated or unknown one stops the run.
    task automatic load(input string path);
        int    file;
        int    count;
        int    code;
        int    trips;
        int    seen[7];
        real   value;
        string key;
        string names[7];
        reg [8*1024-1:0] comment;

        names = '{"corner", "gain_wide", "gain_fine", "settling", "delay_ns", "ramp_step_ns", "ramp"};
        foreach (seen[index])
            seen[index] = 0;
        foreach (centring_known[index])
            centring_known[index] = 1'b0;
        trips = 0;

        file = $fopen(path, "r");
        if (file == 0)
            fail(path, "cannot be opened");
        forever begin
            if ($fscanf(file, "%s", key) != 1)
                break;
            if (key.substr(0, 0) == "#") begin
                void'($fgets(comment, file));
                continue;
            end
            foreach (names[index])
                if (key == names[index])
                    seen[index]++;
            if (key == "corner")
                void'($fscanf(file, "%s", corner));
            else if (key == "gain_wide") begin
                read_real(file, path, key, gain_wide);
                read_real(file, path, key, offset_wide);
            end else if (key == "gain_fine")
                read_real(file, path, key, gain_fine);
            else if (key == "settling")
                read_real(file, path, key, settling);
            else if (key == "delay_ns")
                read_real(file, path, key, delay_ns);
            else if (key == "ramp_step_ns")
                read_real(file, path, key, ramp_step_ns);
            else if (key == "centring") begin
                if ($fscanf(file, "%d", code) != 1 || code < 0 || code > 31)
                    fail(path, "no code from 0 to 31 after centring");
                if (centring_known[code])
                    fail(path, "repeats a centring code");
                read_real(file, path, key, value);
                centring[code] = value;
                centring_known[code] = 1'b1;
            end else if (key == "comparator_trip") begin
                if (trips == 3)
                    fail(path, "has more than three comparator_trip lines");
                read_real(file, path, key, value);
                trip_held[trips] = value;
                read_real(file, path, key, value);
                trip_error[trips] = value;
                trips++;
            end else if (key == "ramp") begin
                if ($fscanf(file, "%d", count) != 1 || count < 2)
                    fail(path, "no length after ramp");
                ramp_table = new[count];
                foreach (ramp_table[index]) begin
                    read_real(file, path, key, value);
                    ramp_table[index] = value;
                end
            end else
                fail(path, {"has an unknown figure ", key});
        end
        $fclose(file);

        foreach (names[index])
            if (seen[index] != 1)
                fail(path, {"must give ", names[index], " once"});
        if (trips != 3)
            fail(path, "needs three comparator_trip lines");
        if (ramp_step_ns <= 0.0)
            fail(path, "ramp_step_ns must be positive");
        if ((ramp_table.size() - 1) * ramp_step_ns < FIRST_NS + (DECISIONS - 1) * CLOCK_NS)
            fail(path, "the ramp table ends before the last decision");
    endtask

    // ------------------------------------------------------------------------
    // Gain stage
    // ------------------------------------------------------------------------
    // Held differential output for a sensor difference, read as the ramp
    // starts and carried on by the settling still to come.
    function automatic real held(input real difference, input bit fine, input int centre);
        real line;
        if (fine) begin
            if (centre < 0 || centre > 31 || !centring_known[centre])
                $fatal(1, "no centring figure for code %0d", centre);
            line = gain_fine * difference - centring[centre];
        end else begin
            line = gain_wide * difference + offset_wide;
        end
        return line * (1.0 + settling);
    endfunction

    // ------------------------------------------------------------------------
    // Ramp
    // ------------------------------------------------------------------------
    // Ramp voltage above its start level, linear between table points
    function automatic real ramp(input real since_release_ns);
        real position;
        int  below;
        if (since_release_ns <= 0.0)
            return ramp_table[0];
        position = since_release_ns / ramp_step_ns;
        below = $rtoi(position);
        if (below >= ramp_table.size() - 1)
            return ramp_table[ramp_table.size() - 1];
        return ramp_table[below] + (position - below) * (ramp_table[below + 1] - ramp_table[below]);
    endfunction

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // Ramp level above start at which the latch decides high: the held
    // voltage plus the trip error, a parabola through the three bench points.
    function automatic real trip_level(input real held_voltage);
        real error;
        error = 0.0;
        for (int i = 0; i < 3; i++) begin
            real term;
            term = trip_error[i];
            for (int j = 0; j < 3; j++)
                if (j != i)
                    term = term * (held_voltage - trip_held[j]) / (trip_held[i] - trip_held[j]);
            error = error + term;
        end
        return held_voltage + error;
    endfunction

    // Decisions of the ramp that fall short of the trip level, 256 when none reaches it
    function automatic int decisions_below(input real held_voltage);
        real level;
        level = trip_level(held_voltage);
        for (int k = 0; k < DECISIONS; k++)
            if (ramp(FIRST_NS + k * CLOCK_NS) >= level)
                return k;
        return DECISIONS;
    endfunction

endpackage
