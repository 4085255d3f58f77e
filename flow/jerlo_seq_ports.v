// Jerlo sequencer supply ports

// Put the supplies first and name them as the channel's blocks do
module jerlo_seq (vdd, vss, clk, rst_n, test_en, gain_only, settle_host, short, inj, settle, noise_win);
    inout vdd;
    inout vss;
    input clk;
    input rst_n;
    input test_en;
    input gain_only;
    input settle_host;
    output short;
    output inj;
    output settle;
    output noise_win;

    jerlo_seq_routed routed (
        .VDD(vdd), .VSS(vss), .clk(clk), .rst_n(rst_n), .test_en(test_en), .gain_only(gain_only),
        .settle_host(settle_host), .short(short), .inj(inj), .settle(settle), .noise_win(noise_win)
    );
endmodule

