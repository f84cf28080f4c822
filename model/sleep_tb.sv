`timescale 1ns/1ps

module sleep_tb;

    parameter real VDDA_V = 1.8;
    parameter real LEAD_NS = 3000.0;
    parameter real READOUT_NS = 10000.0;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic pd = 1'b1;
    logic [5:0] count = 6'd16;
    real vdda = VDDA_V;

    logic ready, ref_ok, stup_rel, buf_en;
    real vref, vline, iout, isupply;

    menbias_model dut (
        .clk(clk), .en(en), .pd(pd), .count(count), .vdda(vdda),
        .ready(ready), .ref_ok(ref_ok), .stup_rel(stup_rel), .buf_en(buf_en),
        .vref(vref), .vline(vline), .iout(iout), .isupply(isupply)
    );

    always #50 clk = !clk;

    // supply charge, exact for the model's stepwise current
    real charge, current;
    realtime since;
    always @(isupply) begin
        charge = charge + current * ($realtime - since);
        since = $realtime;
        current = isupply;
    end

    task automatic start_count;
        charge = 0.0;
        since = $realtime;
        current = isupply;
    endtask

    function automatic real average_ua(input realtime span);
        return 1.0e6 * (charge + current * ($realtime - since)) / span;
    endfunction

    real gaps[] = '{5e3, 1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7};
    string path;
    integer dump;
    real awake, asleep;

    initial begin
        if (!$value$plusargs("table=%s", path)) path = "sleep.dat";
        dump = $fopen(path, "w");
        if (dump == 0) $fatal(1, "cannot open %s", path);
        $fwrite(dump, "gap_s sleep_ua awake_ua\n");

        #10 en = 1'b1;
        #10 pd = 1'b0;

        foreach (gaps[index]) begin
            // readout, awake
            #(READOUT_NS - 1000.0);
            if (!ready) $fatal(1, "not ready at the end of the readout before the %0g ns gap", gaps[index]);
            start_count();
            #1000.0;
            awake = average_ua(1000.0);

            // gap, asleep until the lead before the next readout
            start_count();
            pd = 1'b1;
            #(gaps[index] - LEAD_NS);
            pd = 1'b0;
            #(LEAD_NS);
            asleep = average_ua(gaps[index]);
            if (!ready) $fatal(1, "not ready %0g ns after waking", LEAD_NS);

            $fwrite(dump, "%.4e %.6e %.6e\n", gaps[index] * 1.0e-9, asleep, awake);
        end

        $fclose(dump);
        $finish;
    end

endmodule
