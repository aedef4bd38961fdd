// ==============================================================================
// biquad.va  Model defaults read by the bench tests
// ==============================================================================
`include "disciplines.vams"

module biquad(out_bp);
    inout out_bp;
    electrical out_bp;

    parameter real r1           = 80.1k     from (0:inf);
    parameter real r3           = 30.0e3    from (0:inf);
    parameter real c10          = 1e-12     from (0:inf);
    parameter real c1           = 10e-12    from (0:inf);
    parameter real c2           = 20p       from (0:inf);
    parameter real cw_a         = 0.5.8e-12 from [0:inf);

    analog begin
        V(out_bp) <+ 0.0;
    end
endmodule
