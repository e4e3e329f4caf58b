// behavioural model of gsk_dlat_1, transparent while CK is high; delays come with its Liberty
module gsk_dlat_1 (D, D_N, CK, CK_N, Q, Q_N);
    input D;
    input D_N;
    input CK;
    input CK_N;
    output Q;
    output Q_N;

    reg state;

    always @(*)
        if (CK)
            state = D;

    assign Q = state;
    assign Q_N = ~state;
endmodule
