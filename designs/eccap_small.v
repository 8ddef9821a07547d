// Small NAND, inverter and AND-OR logic for mapping and timed paths.
module eccap_small (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    input  wire e,
    input  wire f,
    input  wire g,
    input  wire h,
    output wire y0,
    output wire y1,
    output wire y2,
    output wire y3
);

    wire stack = ~(a & b & c);

    assign y0 = stack;
    assign y1 = ~((d & e) | f);
    assign y2 = ~(stack & ~g);
    assign y3 = ~(y1 & h & ~a);

endmodule
