// ----------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of the controller after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    logic       clk;
    logic       rst_n;
    logic       cal_en;
    logic       cmp;
    logic       ph, pq, cal, strobe, dump, done;
    logic [4:0] trim;

    naichop_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cal_en (cal_en),
        .cmp    (cmp),
        .ph     (ph),
        .pq     (pq),
        .cal    (cal),
        .trim   (trim),
        .strobe (strobe),
        .dump   (dump),
        .done   (done)
    );

    // ------------------------------------------------------------------------
    // Stimulus sources
    // ------------------------------------------------------------------------

    bit   running;
    bit   answering;
    int   seed = 11;

    always #500 if (running) clk = ~clk;

    // Known comparator answers, one a strobe
    always @(posedge strobe) if (answering) cmp <= #5 $random(seed);

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    bit    checking;
    string phase;
    int    samples;
    int    unknowns;
    int    searches;

    localparam int PLANNED = 2;

    task automatic report(input string name, input string value);
        unknowns++;
        $display("unknown time_ns=%0.3f phase=%s output=%s value=%s", $realtime, phase, name, value);
    endtask

    task automatic check_outputs();
        samples++;
        if ($isunknown(ph))     report("ph",     $sformatf("%b", ph));
        if ($isunknown(pq))     report("pq",     $sformatf("%b", pq));
        if ($isunknown(cal))    report("cal",    $sformatf("%b", cal));
        if ($isunknown(trim))   report("trim",   $sformatf("%b", trim));
        if ($isunknown(strobe)) report("strobe", $sformatf("%b", strobe));
        if ($isunknown(dump))   report("dump",   $sformatf("%b", dump));
        if ($isunknown(done))   report("done",   $sformatf("%b", done));
    endtask

    // Every 50 ns, clear of the clock edges, and 1 ps after any output moves,
    // once the zero-delay updates of that time step have run.
    initial begin
        #25;
        forever begin
            if (checking) check_outputs();
            #50;
        end
    end

    always @(ph or pq or cal or trim or strobe or dump or done)
        if (checking) #0.001 check_outputs();

    always @(posedge done) if (checking && done === 1'b1) searches++;

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    // A search takes 163 clocks from release.
    task automatic until_done();
        for (int count = 0; count < 250 && done !== 1'b1; count++) @(posedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------------

    initial begin
        clk    = 1'bx;
        rst_n  = 1'bx;
        cal_en = 1'bx;
        cmp    = 1'bx;

        // reset with the clock unknown, then stopped low
        phase = "reset_clock_unknown";
        #10 rst_n = 1'b0;
        #1 checking = 1'b1;
        #989 phase = "reset_clock_low";
        clk = 1'b0;
        #1000;

        // clock starts in reset, CMP and CAL_EN still unknown
        phase   = "reset_clock_running";
        running = 1'b1;
        clocks(10);

        // release and a whole search with known answers
        @(negedge clk);
        cal_en    = 1'b1;
        cmp       = 1'b0;
        answering = 1'b1;
        phase     = "search";
        #250 rst_n = 1'b1;
        until_done();

        // CMP and CAL_EN unknown while the code is held
        phase     = "held";
        answering = 1'b0;
        cmp       = 1'bx;
        cal_en    = 1'bx;
        clocks(60);

        // a second search, reset in its third step, then the clock stopped high
        rst_n = 1'b0;
        @(negedge clk);
        cal_en    = 1'b1;
        cmp       = 1'b1;
        answering = 1'b1;
        phase     = "search";
        #250 rst_n = 1'b1;
        clocks(75);
        @(posedge clk);
        #300 phase = "reset_mid_search";
        rst_n     = 1'b0;
        answering = 1'b0;
        cmp       = 1'bx;
        cal_en    = 1'bx;
        clocks(3);
        @(posedge clk);
        running = 1'b0;
        #5000 running = 1'b1;
        clocks(10);

        // release with CAL_EN low and CMP unknown
        @(negedge clk);
        cal_en = 1'b0;
        phase  = "disabled";
        #250 rst_n = 1'b1;
        clocks(60);

        // reset, then the last search to its end
        rst_n = 1'b0;
        clocks(3);
        @(negedge clk);
        cal_en    = 1'b1;
        cmp       = 1'b0;
        answering = 1'b1;
        phase     = "search";
        #250 rst_n = 1'b1;
        until_done();
        phase = "held";
        clocks(20);

        checking = 1'b0;
        $display("summary samples=%0d unknown=%0d searches=%0d planned=%0d", samples, unknowns, searches, PLANNED);
        $finish;
    end

endmodule
