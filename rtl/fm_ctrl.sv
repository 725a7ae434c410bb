// fm_ctrl: static decoder between fatmixer's logic pins and its analog blocks.
//
// Purely combinational; there is no clock and no state.
//
//   pd        power-down, active high
//   trim[4]   sign: 1 selects the cross trim pair, 0 the straight pair
//   trim[3:0] binary magnitude
//
//   pdb       not pd (high while running), drives many analog gates
//   pdx       pd (high in power-down), drives many analog gates
//   gc[3:0]   gates of the bypass nfets of both cross banks
//   gs[3:0]   gates of the bypass nfets of both straight banks
//
// A bypass nfet conducts (gate high) when its magnitude bit is 0, so the
// selected pair's gates are the inverted magnitude. The idle pair is held
// at code zero (all gates high). In power-down every bank gate is high, so
// every bypass switch is on and no bank node floats.
//
// Drive strengths (buf_4/inv_4 class on pdb/pdx, at least _2 on the bank
// gates) are set by scripts/synth_ctrl.tcl, not here.

module fm_ctrl (
    input  logic       pd,
    input  logic [4:0] trim,
    output logic       pdb,
    output logic       pdx,
    output logic [3:0] gc,
    output logic [3:0] gs
);

    logic       run;
    logic       sel_cross;
    logic       sel_straight;
    logic [3:0] mag;

    assign run          = ~pd;
    assign mag          = trim[3:0];
    assign sel_cross    = run &  trim[4];
    assign sel_straight = run & ~trim[4];

    assign pdb = run;
    assign pdx = pd;

    // Bit set and pair selected -> bypass off (gate low); otherwise on.
    assign gc = ~(mag & {4{sel_cross}});
    assign gs = ~(mag & {4{sel_straight}});

endmodule
