`timescale 1ns/1ps

module supply_tb;

    parameter real FROM_V = 1.98;
    parameter real TO_V = 1.62;
    parameter real VDDD_V = 1.8;
    parameter real EDGE_NS = 1000.0;
    parameter real STOP_NS = 12100.0;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic pd = 1'b0;
    logic [5:0] count = 6'd16;
    real vdda = FROM_V;

    logic ready, ref_ok, stup_rel, buf_en;
    real vref, vline, iout, isupply;

    menbias_model dut (
        .clk(clk), .en(en), .pd(pd), .count(count), .vdda(vdda),
        .ready(ready), .ref_ok(ref_ok), .stup_rel(stup_rel), .buf_en(buf_en),
        .vref(vref), .vline(vline), .iout(iout), .isupply(isupply)
    );

    // clock and en as in the wake testbench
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

    // VDDA steps to the other end of the range at 4 us, holds 3 us and steps back, as in the supply bench
    function automatic real supply_at(input real time_ns);
        if (time_ns <= 4000.0) return FROM_V;
        if (time_ns <= 4000.0 + EDGE_NS) return FROM_V + (TO_V - FROM_V) * (time_ns - 4000.0) / EDGE_NS;
        if (time_ns <= 7000.0 + EDGE_NS) return TO_V;
        if (time_ns <= 7000.0 + 2.0 * EDGE_NS) return TO_V + (FROM_V - TO_V) * (time_ns - 7000.0 - EDGE_NS) / EDGE_NS;
        return FROM_V;
    endfunction

    // the columns of the model supply bench's table, with currents as ngspice signs them
    string path;
    integer dump;
    initial begin
        if (!$value$plusargs("table=%s", path)) path = "model_supply_model.dat";
        dump = $fopen(path, "w");
        if (dump == 0) $fatal(1, "cannot open %s", path);
        $fwrite(dump, "time v(vdda) v(en) v(ready) v(ref_ok) v(buf_en) v(line4) v(xanalog.vref)");
        for (int index = 0; index < 8; index++) $fwrite(dump, " i(vcol%0d)", index);
        $fwrite(dump, "\n");

        while ($realtime <= STOP_NS) begin
            vdda = supply_at($realtime);
            $fwrite(dump, "%.4e %.6e %.4e %.4e %.4e %.4e %.6e %.6e", $realtime * 1.0e-9, vdda,
                    en * VDDD_V, ready * VDDD_V, ref_ok * VDDD_V, buf_en * VDDD_V, vline, vref);
            for (int index = 0; index < 8; index++) $fwrite(dump, " %.6e", -iout);
            $fwrite(dump, "\n");
            #1;
        end
        $fclose(dump);
        $finish;
    end

endmodule
