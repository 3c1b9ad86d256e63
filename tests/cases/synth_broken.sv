// A module that does not parse: its end is missing
module synth_broken (
    input  logic a,
    output logic y
);
    assign y = a &
