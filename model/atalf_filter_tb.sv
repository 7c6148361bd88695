// =============================================================================
// atalf_filter_tb.sv : impulse and sample runs of the filter model
// =============================================================================

module atalf_filter_tb;

    localparam int  COUNT    = 23;
    localparam int  RECORD   = 512;
    localparam int  GRID     = 800;
    localparam real PI       = 3.14159265358979323846;

    // The impulse is 1 mV so that the level-dependent gain stays at its
    // small-signal value, and the response is scaled back to 1 V.
    localparam real IMPULSE  = 1.0e-3;

    // -------------------------------------------------------------------------
    // Parameter set
    // -------------------------------------------------------------------------
    string NAMES [COUNT] = '{
        "rate", "c_in", "c_fb", "c_12", "c_d", "c_f1", "c_f2", "c_x1", "c_x2",
        "inv_gain_a1_0", "inv_gain_a1_2", "inv_gain_a1_4",
        "inv_gain_a2_0", "inv_gain_a2_2", "inv_gain_a2_4",
        "settle_a1", "settle_a2", "noise_q1", "noise_q2", "noise_v1", "noise_v2",
        "seed", "expected_f3db_khz"};

    // positions in NAMES
    localparam int  RATE     = 0;
    localparam int  NOISE    = 17;
    localparam int  SEED     = 21;
    localparam int  EXPECTED = 22;

    real    values [COUNT];
    bit     seen   [COUNT];
    bit     noise_on;
    string  params_path, input_path, output_path;

    logic   strobe, reset;
    real    vin, vout;
    real    response [RECORD];

    atalf_filter dut (
        .strobe(strobe), .reset(reset), .vin(vin), .vout(vout),
        .c_in(values[1]), .c_fb(values[2]), .c_12(values[3]), .c_d(values[4]),
        .c_f1(values[5]), .c_f2(values[6]), .c_x1(values[7]), .c_x2(values[8]),
        .inv_gain_a1_0(values[9]),  .inv_gain_a1_2(values[10]), .inv_gain_a1_4(values[11]),
        .inv_gain_a2_0(values[12]), .inv_gain_a2_2(values[13]), .inv_gain_a2_4(values[14]),
        .settle_a1(values[15]), .settle_a2(values[16]),
        .noise_q1(noise_on ? values[NOISE] : 0.0),     .noise_q2(noise_on ? values[NOISE + 1] : 0.0),
        .noise_v1(noise_on ? values[NOISE + 2] : 0.0), .noise_v2(noise_on ? values[NOISE + 3] : 0.0),
        .seed($rtoi(values[SEED]))
    );

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    function automatic string uncommented(input string line);
        for (int index = 0; index < line.len(); index++)
            if (line[index] == "#")
                return line.substr(0, index - 1);
        return line;
    endfunction

    task automatic read_params(input string path);
        int    handle, number, fields, index;
        string line, name, rest;
        real   value;

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "%s: cannot open the parameter file", path);
        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            line   = uncommented(line);
            name   = "";
            rest   = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 && name == "")
                continue;
            if (fields != 2)
                $fatal(1, "%s:%0d: expected a name and a number", path, number);
            if (!finite(value))
                $fatal(1, "%s:%0d: %s is not finite", path, number, name);
            index = -1;
            for (int candidate = 0; candidate < COUNT; candidate++)
                if (NAMES[candidate] == name)
                    index = candidate;
            if (index < 0)
                $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
            if (seen[index])
                $fatal(1, "%s:%0d: %s is given twice", path, number, name);
            values[index] = value;
            seen[index]   = 1;
        end
        $fclose(handle);

        for (int candidate = 0; candidate < COUNT; candidate++)
            if (!seen[candidate] && candidate != EXPECTED)
                $fatal(1, "%s: parameter %s is missing", path, NAMES[candidate]);
        if (values[SEED] != $rtoi(values[SEED]))
            $fatal(1, "%s: seed is not an integer", path);
    endtask

    // -------------------------------------------------------------------------
    // Clock periods
    // -------------------------------------------------------------------------
    task automatic cycle(input real level);
        vin    = level;
        #1 strobe = 1;
        #1 strobe = 0;
        if (!finite(vout))
            $fatal(1, "the model's output is not finite");
    endtask

    task automatic clear();
        reset = 1;
        cycle(0.0);
        reset = 0;
    endtask

    // -------------------------------------------------------------------------
    // Spectrum of the impulse response
    // -------------------------------------------------------------------------
    function automatic real magnitude(input real frequency);
        real real_part, imaginary_part, angle;
        real_part      = 0.0;
        imaginary_part = 0.0;
        for (int n = 0; n < RECORD; n++) begin
            angle           = 2.0 * PI * frequency * n / values[RATE];
            real_part      += response[n] * $cos(angle);
            imaginary_part -= response[n] * $sin(angle);
        end
        return $sqrt(real_part ** 2 + imaginary_part ** 2);
    endfunction

    task automatic impulse_run();
        real dc, corner, low, high, middle, step, gain_50k, error;

        noise_on = 0;
        clear();
        for (int n = 0; n < RECORD; n++) begin
            cycle(n == 0 ? IMPULSE : 0.0);
            response[n] = vout / IMPULSE;
        end

        // first grid point 3 dB under DC, then bisection
        dc   = magnitude(0.0);
        step = values[RATE] / 2.0 / GRID;
        low  = 0.0;
        high = -1.0;
        for (int point = 1; point <= GRID && high < 0.0; point++) begin
            if (magnitude(point * step) < dc / $sqrt(2.0))
                high = point * step;
            else
                low = point * step;
        end
        if (high < 0.0)
            $fatal(1, "the response stays within 3 dB of DC up to half the clock rate");
        for (int iteration = 0; iteration < 50; iteration++) begin
            middle = 0.5 * (low + high);
            if (magnitude(middle) < dc / $sqrt(2.0))
                high = middle;
            else
                low = middle;
        end
        corner   = 0.5 * (low + high);
        gain_50k = magnitude(50.0e3);

        $display("f3db_khz = %.6f", corner / 1.0e3);
        $display("gain_50k_db = %.6f", 20.0 * $log10(gain_50k));
        $display("dc_gain_db = %.6f", 20.0 * $log10(dc));

        if (seen[EXPECTED]) begin
            error = corner / 1.0e3 / values[EXPECTED] - 1.0;
            if (error > 1.0e-3 || error < -1.0e-3)
                $fatal(1, "corner %.4f kHz is %.3f%% from the expected %.4f kHz",
                       corner / 1.0e3, 100.0 * error, values[EXPECTED]);
        end
    endtask

    task automatic sample_run(input string source, input string target);
        int    input_handle, output_handle, number;
        string line, rest;
        real   level;

        input_handle = $fopen(source, "r");
        if (input_handle == 0)
            $fatal(1, "%s: cannot open the input file", source);
        output_handle = $fopen(target, "w");
        if (output_handle == 0)
            $fatal(1, "%s: cannot open the output file", target);

        noise_on = 1;
        clear();
        number = 0;
        while ($fgets(line, input_handle)) begin
            number++;
            rest = "";
            if ($sscanf(line, "%f %s", level, rest) != 1 || !finite(level))
                $fatal(1, "%s:%0d: expected one number", source, number);
            cycle(level);
            $fdisplay(output_handle, "%.12e", vout);
        end
        if (number == 0)
            $fatal(1, "%s: no input samples", source);
        $fclose(input_handle);
        $fclose(output_handle);
    endtask

    // -------------------------------------------------------------------------
    // Modes
    // -------------------------------------------------------------------------
    initial begin
        strobe = 0;
        reset  = 0;
        vin    = 0.0;
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "no +params=FILE");
        read_params(params_path);

        if ($test$plusargs("impulse"))
            impulse_run();
        else if ($value$plusargs("input=%s", input_path)) begin
            if (!$value$plusargs("output=%s", output_path))
                $fatal(1, "+input needs +output=FILE");
            sample_run(input_path, output_path);
        end else
            $fatal(1, "give +impulse or +input=FILE +output=FILE");
        $finish(0);
    end

endmodule
