// dll_ctrl for ngspice d_cosim, with band and range code taken from the register overrides
// The first node of each d_cosim node list is the top bit of its vector, so the concatenations
// below read in the order of the node lists.

`timescale 1ns / 1ps

module dll_ctrl_cosim #(
    parameter int PRESET_HOLD  = 1,
    parameter int LOCK_TIMEOUT = 256
) (
    input  logic [11:0] inputs,
    output logic [10:0] outputs
);

    logic clk;
    logic rst_n;
    logic presc_clk;
    logic up_wide;
    logic dn_wide;
    logic slip;
    logic harm;
    logic band_select;
    logic vc_high;
    logic vc_low;
    logic [1:0] range_select;

    assign {clk, rst_n, presc_clk, up_wide, dn_wide, slip, harm, band_select, vc_high, vc_low,
            range_select} = inputs;

    // override write, once the control block's reset synchroniser has released
    logic [2:0] write_step;
    logic       psel;
    logic       penable;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            write_step <= '0;
        end else if (write_step != 3'd7) begin
            write_step <= write_step + 1'b1;
        end
    end

    assign psel    = write_step == 3'd3 || write_step == 3'd4;
    assign penable = write_step == 3'd4;

    logic [31:0] ctrl_word;

    assign ctrl_word = {16'd0, 8'(PRESET_HOLD), 1'b0, range_select, 1'b1, 1'b0, band_select, 1'b1, 1'b1};

    logic        clk_en;
    logic        preset;
    logic        run;
    logic        band;
    logic        freeze;
    logic [2:0]  rng;
    logic        vc_strobe;
    logic        swap;
    logic        locked;
    logic        band_fail;
    logic        lock_fail;
    logic        ref_lost;
    logic [31:0] prdata;

    dll_ctrl #(
        .PRESET_HOLD(PRESET_HOLD),
        .LOCK_TIMEOUT(LOCK_TIMEOUT)
    ) control (
        .clk(clk),
        .rst_n(rst_n),
        .presc_clk(presc_clk),
        .up_wide(up_wide),
        .dn_wide(dn_wide),
        .slip(slip),
        .harm(harm),
        .vc_high(vc_high),
        .vc_low(vc_low),
        .clk_en(clk_en),
        .preset(preset),
        .run(run),
        .band(band),
        .freeze(freeze),
        .rng(rng),
        .vc_strobe(vc_strobe),
        .swap(swap),
        .locked(locked),
        .band_fail(band_fail),
        .lock_fail(lock_fail),
        .ref_lost(ref_lost),
        .psel(psel),
        .penable(penable),
        .pwrite(1'b1),
        .paddr(4'd0),
        .pwdata(ctrl_word),
        .prdata(prdata)
    );

    assign outputs = {clk_en, preset, run, band, freeze, locked, rng, vc_strobe, swap};

    logic unused;
    assign unused = ^{band_fail, lock_fail, ref_lost, prdata};

endmodule
