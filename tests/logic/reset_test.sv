`timescale 1ps / 1ps

module reset_test;

    logic       ref_clk = 1'b0;
    logic       div_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       phase_bad = 1'b0;
    logic       enable = 1'b0;
    logic       div_running = 1'b0;
    logic [3:0] addr = '0;
    logic [7:0] wdata = '0;
    logic       we = 1'b0;
    logic [7:0] rdata;
    logic [3:0] band, trim_n, trim_p;
    logic [1:0] icp;
    logic       en_bias, en_ldo, en_cp, preset, locked, lost, cal_fail;

    pll_ctrl dut (.*);

    always #1250 ref_clk = !ref_clk;

    // every read address in turn, so each register is seen in every state
    always @(posedge ref_clk) addr <= addr + 4'd1;
    always #1237 if (div_running) div_clk = !div_clk;

    logic [46:0] outputs;
    assign outputs = {rdata, band, trim_n, trim_p, icp, en_bias, en_ldo, en_cp, preset, locked, lost, cal_fail};

    int unknowns = 0;
    int samples = 0;
    logic checking = 1'b0;

    // unknown output bits on each falling ref_clk edge
    always @(negedge ref_clk)
        if (checking) begin
            samples++;
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknowns++;
        end

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    initial begin
        // reset from power-up, with the divider still and then running
        #100 checking = 1'b1;
        cycles(4);
        div_running = 1'b1;
        cycles(4);
        #300 rst_n = 1'b1;
        cycles(8);

        // a calibration with the divided clock running
        enable = 1'b1;
        cycles(300);

        // reset again in the middle of the trim, with phase_bad high
        phase_bad = 1'b1;
        #700 rst_n = 1'b0;
        cycles(5);
        #300 rst_n = 1'b1;
        cycles(1000);

        // the divided clock stops, so the trim counts are zero and the calibration fails
        div_running = 1'b0;
        enable = 1'b0;
        cycles(4);
        enable = 1'b1;
        cycles(800);

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset test complete");
        $finish;
    end

endmodule
