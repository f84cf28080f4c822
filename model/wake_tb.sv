`timescale 1ns/1ps

module wake_tb;

    parameter real VDDA_V = 1.8;
    parameter real VDDD_V = 1.8;
    parameter real STOP_NS = 3900.0;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic pd = 1'b0;
    logic [5:0] count = 6'd16;
    real vdda = VDDA_V;

    logic ready, ref_ok, stup_rel, buf_en;
    real vref, vline, iout, isupply;

    menbias_model dut (
        .clk(clk), .en(en), .pd(pd), .count(count), .vdda(vdda),
        .ready(ready), .ref_ok(ref_ok), .stup_rel(stup_rel), .buf_en(buf_en),
        .vref(vref), .vline(vline), .iout(iout), .isupply(isupply)
    );

    // clock and en at the mid-points of the transistor bench's edges
    initial begin
        #20.5;
        forever begin
            clk = 1'b1;
            #50;
            clk = 1'b0;
            #50;
        end
    end

    initial #500.5 en = 1'b1;

    // the columns of the transistor bench's wake.dat, with currents as ngspice signs them
    string path;
    integer dump;
    initial begin
        if (!$value$plusargs("table=%s", path)) path = "model_wake.dat";
        dump = $fopen(path, "w");
        if (dump == 0) $fatal(1, "cannot open %s", path);
        $fwrite(dump, "time v(en) v(ready) v(xdut.ref_ok) v(xdut.buf_en) v(line4) v(xdut.xanalog.vref)");
        for (int index = 0; index < 8; index++) $fwrite(dump, " i(vcol%0d)", index);
        $fwrite(dump, " i(vdda) i(vddd)\n");

        while ($realtime <= STOP_NS) begin
            $fwrite(dump, "%.4e %.4e %.4e %.4e %.4e %.6e %.6e", $realtime * 1.0e-9,
                    en * VDDD_V, ready * VDDD_V, ref_ok * VDDD_V, buf_en * VDDD_V, vline, vref);
            for (int index = 0; index < 8; index++) $fwrite(dump, " %.6e", -iout);
            $fwrite(dump, " %.6e 0\n", -isupply);
            #1;
        end
        $fclose(dump);
        $finish;
    end

endmodule
