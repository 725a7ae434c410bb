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

    // a bypass nfet conducts while its magnitude bit is 0, so the selected pair
    // gets the inverted magnitude and the idle pair stays at code zero. every
    // bank gate is high in power-down to keep the bank nodes from floating.
    assign gc = ~(mag & {4{sel_cross}});
    assign gs = ~(mag & {4{sel_straight}});

endmodule
