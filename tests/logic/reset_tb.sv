// Reset test: every output of dll_ctrl known after reset, without and then with a reference

`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        presc_clk = 1'b0;
    logic        presc_running = 1'b0;
    logic        up_wide = 1'b0;
    logic        dn_wide = 1'b0;
    logic        slip = 1'b0;
    logic        harm = 1'b0;
    logic        vc_high = 1'b0;
    logic        vc_low = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = 4'd0;
    logic [31:0] pwdata = 32'd0;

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

    dll_ctrl dut (.*);

    always #10 clk = ~clk;
    always #5 if (presc_running) presc_clk = ~presc_clk;

    localparam int BITS = 46;

    logic [BITS-1:0] outputs;
    logic [BITS-1:0] ever_unknown = '0;

    assign outputs = {clk_en, preset, run, band, freeze, rng, vc_strobe, swap, locked, band_fail, lock_fail,
                      ref_lost, prdata};

    function automatic string bit_name(int index);
        string names [14] = '{"clk_en", "preset", "run", "band", "freeze", "rng[2]", "rng[1]", "rng[0]",
                              "vc_strobe", "swap", "locked", "band_fail", "lock_fail", "ref_lost"};
        if (index >= 32) return names[BITS - 1 - index];
        return $sformatf("prdata[%0d]", index);
    endfunction

    task automatic sample(int cycles);
        repeat (cycles) begin
            @(negedge clk);
            for (int i = 0; i < BITS; i++) begin
                if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
            end
        end
    endtask

    initial begin
        int unknown;

        // reset asserted with no reference
        #1 rst_n = 1'b0;
        repeat (4) @(negedge clk);
        sample(4);

        // released, still no reference, then the reference starts
        rst_n = 1'b1;
        sample(200);
        presc_running = 1'b1;
        vc_high = 1'b1;
        sample(400);

        // register reads
        for (int address = 0; address < 16; address += 4) begin
            paddr = 4'(address);
            sample(1);
        end

        unknown = 0;
        for (int i = 0; i < BITS; i++) begin
            if (ever_unknown[i]) begin
                unknown++;
                $display("unknown after reset: %s", bit_name(i));
            end
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
