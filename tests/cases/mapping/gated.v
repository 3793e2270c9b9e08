// clockgate -liberty infers the dlclkp_2 that gates plain and cleared from their enable. sdlclkp_4 is
// instantiated: clockgate prefers dlclkp_2, which has no test pin and is smaller, and with dlclkp_2 excluded
// it ties the test pin SCE of sdlclkp_4 low. sdfxtp_2 is instantiated because dfflibmap does not map a
// multiplexer next_state
module gated (
    input clk,
    input enable,
    input reset_n,
    input scan_enable,
    input scan_in,
    input [4:0] d,
    output reg [1:0] plain,
    output reg [1:0] cleared,
    output reg pair,
    output pair_n,
    output scanned,
    output reg held
);
    wire scan_clock;

    always @(posedge clk)
        if (enable)
            plain <= d[1:0];

    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            cleared <= 2'b0;
        else if (enable)
            cleared <= d[3:2];

    // dfflibmap takes this inverter into the Q_N of dfxbp_1
    always @(posedge scan_clock)
        pair <= d[1];
    assign pair_n = ~pair;

    always @*
        if (clk)
            held = d[4];

    sky130_fd_sc_hd__sdlclkp_4 scan_gate (.CLK(clk), .GATE(enable), .SCE(scan_enable), .GCLK(scan_clock));
    sky130_fd_sc_hd__sdfxtp_2 scan_flop (.CLK(scan_clock), .D(d[0]), .SCD(scan_in), .SCE(scan_enable), .Q(scanned));
endmodule
