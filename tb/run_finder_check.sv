// Run finder against its Python mirror: maps of 128 code outcomes from a vector
// file (0 failing, 1 passing, 2 inverted), results printed one line a map
`timescale 1ns / 1ps

module run_finder_check;
    logic clock = 0, reset_n = 0;
    logic clear = 0, step = 0, pass = 0, inverted = 0, finish = 0, nearest = 0;
    logic [6:0] code = 0, target = 0, min_width = 0;
    logic [3:0] tolerance = 0;
    logic found, spacing_found;
    logic [6:0] low, high, spacing;

    always #5 clock = ~clock;

    sikir_run_finder finder (
        .clock(clock), .reset_n(reset_n), .clear(clear), .step(step), .code(code), .pass(pass),
        .inverted(inverted), .finish(finish), .nearest(nearest), .target(target), .tolerance(tolerance),
        .min_width(min_width), .found(found), .low(low), .high(high), .spacing_found(spacing_found),
        .spacing(spacing)
    );

    initial begin
        int file, maps, nearest_value, target_value, tolerance_value, width_value;
        string path, outcomes;
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "no vector file %s", path);
        if ($fscanf(file, "%d", maps) != 1) $fatal(1, "no map count");
        repeat (2) @(negedge clock);
        reset_n = 1;
        for (int m = 0; m < maps; m++) begin
            if ($fscanf(file, "%d %d %d %d %s", nearest_value, target_value, tolerance_value, width_value,
                        outcomes) != 5 || outcomes.len() != 128)
                $fatal(1, "bad map %0d", m);
            nearest = nearest_value[0];
            target = 7'(target_value);
            tolerance = 4'(tolerance_value);
            min_width = 7'(width_value);
            @(negedge clock);
            clear = 1;
            @(negedge clock);
            clear = 0;
            for (int c = 0; c < 128; c++) begin
                // a few idle cycles between codes, as the engine counts words
                @(negedge clock);
                code = 7'(c);
                pass = outcomes[c] == "1";
                inverted = outcomes[c] == "2";
                step = 1;
                @(negedge clock);
                step = 0;
            end
            finish = 1;
            @(negedge clock);
            finish = 0;
            @(negedge clock);
            $display("map %0d found %0d low %0d high %0d spacing_found %0d spacing %0d", m, found, low, high,
                     spacing_found, spacing);
        end
        $fclose(file);
        $display("maps = %0d", maps);
        $finish;
    end
endmodule
