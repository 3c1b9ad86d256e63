// Runs of passing deskew codes, found as the codes go by, with no stored map.
// A sweep keeps the current run and the best one: of the runs within the width
// tolerance of the widest seen so far, the one with most room both ways (the
// first on a tie); a new widest run drops a best that falls out of tolerance.
// The nearest whole inverted eye on either side of the best run gives the
// true-to-inverted spacing. A scan row (nearest high) keeps instead the run
// holding the target code, else the nearest one to it (the first on a tie).
module sikir_run_finder (
    input  logic       clock,
    input  logic       reset_n,

    input  logic       clear,      // a new sweep or row
    input  logic       step,       // one code's outcome, codes 0 to 127 in order
    input  logic [6:0] code,
    input  logic       pass,
    input  logic       inverted,
    input  logic       finish,     // after code 127: close the open runs

    input  logic       nearest,
    input  logic [6:0] target,
    input  logic [3:0] tolerance,
    input  logic [6:0] min_width,

    output logic       found,
    output logic [6:0] low,
    output logic [6:0] high,
    output logic       spacing_found,
    output logic [6:0] spacing
);
    logic       in_run, in_inverted;
    logic [6:0] run_start, inverted_start;
    logic [7:0] widest;
    logic [7:0] best_width;
    logic [6:0] best_room;
    logic [6:0] best_distance;
    logic       left_found, right_found;
    logic [6:0] left_centre, right_centre;
    logic       last_found;
    logic [6:0] last_centre;

    // runs closing at this step
    logic       close_run, close_inverted;
    logic [6:0] close_end;
    logic [7:0] width, inverted_width;
    logic [6:0] room, distance, inverted_centre, centre;
    logic [7:0] widest_now;
    logic       qualifies, best_holds, take;
    logic       whole_inverted;

    assign close_run = in_run && (finish || step && !pass);
    assign close_inverted = in_inverted && (finish || step && !inverted);
    assign close_end = finish ? 7'd127 : code - 7'd1;
    assign width = {1'b0, close_end} - {1'b0, run_start} + 8'd1;
    assign inverted_width = {1'b0, close_end} - {1'b0, inverted_start} + 8'd1;
    assign room = run_start < 7'd127 - close_end ? run_start : 7'd127 - close_end;
    assign distance = target < run_start ? run_start - target : target > close_end ? target - close_end : 7'd0;
    assign inverted_centre = 7'(({1'b0, inverted_start} + {1'b0, close_end}) >> 1);
    assign whole_inverted = inverted_width >= {1'b0, min_width} && inverted_start != 7'd0 && close_end != 7'd127;

    assign widest_now = width > widest ? width : widest;
    assign qualifies = width >= {1'b0, min_width} && width + {4'd0, tolerance} >= widest_now;
    assign best_holds = found && best_width + {4'd0, tolerance} >= widest_now;
    assign take = nearest ? !found || distance < best_distance
                          : qualifies && (!best_holds || room > best_room);

    assign centre = 7'(({1'b0, low} + {1'b0, high}) >> 1);
    always_comb begin
        logic [6:0] to_left, to_right;
        to_left = centre - left_centre;
        to_right = right_centre - centre;
        spacing_found = left_found || right_found;
        spacing = !left_found ? to_right : !right_found ? to_left : to_left < to_right ? to_left : to_right;
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            {in_run, in_inverted} <= '0;
            {run_start, inverted_start} <= '0;
            widest <= '0;
            found <= 1'b0;
            {low, high} <= '0;
            best_width <= '0;
            best_room <= '0;
            best_distance <= '0;
            {left_found, right_found, last_found} <= '0;
            {left_centre, right_centre, last_centre} <= '0;
        end else if (clear) begin
            {in_run, in_inverted} <= '0;
            widest <= '0;
            found <= 1'b0;
            {left_found, right_found, last_found} <= '0;
        end else begin
            if (step && pass && !in_run) begin
                in_run <= 1'b1;
                run_start <= code;
            end else if (close_run)
                in_run <= 1'b0;
            if (step && inverted && !in_inverted) begin
                in_inverted <= 1'b1;
                inverted_start <= code;
            end else if (close_inverted)
                in_inverted <= 1'b0;

            if (close_run) begin
                widest <= widest_now;
                if (take) begin
                    found <= 1'b1;
                    low <= run_start;
                    high <= close_end;
                    best_width <= width;
                    best_room <= room;
                    best_distance <= distance;
                    // nearest whole inverted eye below it, and none above it yet
                    left_found <= last_found;
                    left_centre <= last_centre;
                    right_found <= 1'b0;
                end
            end
            if (close_inverted && whole_inverted) begin
                last_found <= 1'b1;
                last_centre <= inverted_centre;
                // the first one above the best run
                if (found && !right_found) begin
                    right_found <= 1'b1;
                    right_centre <= inverted_centre;
                end
            end
        end
endmodule
