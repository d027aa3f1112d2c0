    // tester pins and the register
    logic sclk = 1'b0;
    logic sdi = 1'b0;
    logic load = 1'b0;
    logic reset_n;
    wire  sdo, pd, en_normal, en_short, en_inj_pos, en_inj_neg, en_atb_p, en_atb_n;

    test_control dut (
        .sclk(sclk), .sdi(sdi), .load(load), .reset_n(reset_n),
        .sdo(sdo), .pd(pd), .en_normal(en_normal), .en_short(en_short),
        .en_inj_pos(en_inj_pos), .en_inj_neg(en_inj_neg),
        .en_atb_p(en_atb_p), .en_atb_n(en_atb_n)
    );
