// Self-checking bench of ctrl driving the ladder model
module logic_tb;
    timeunit 1ns;
    timeprecision 1ps;

    localparam real VCM = 0.9;
    localparam real NARROW_HALF_NS = 3906.25;
    localparam real WIDE_HALF_NS = 976.5625;
    localparam real NEAR_EDGE_NS = 10.0;
    localparam int RESET_EDGES = 16;
    localparam int HOLD_EDGES = 8;
    localparam int RUN_EDGES = 2 + RESET_EDGES + 10;
    localparam int MOVE_EDGES = 8;
    localparam int MESSAGES = 50;

    logic clk = 1'b0;
    logic en = 1'b1;
    logic range_in = 1'b0;
    logic bias_en, hold, holdb, rst, rstb, range_q, range_qb;
    real  vin = VCM;
    real  vout;

    ctrl dut (
        .clk(clk), .en(en), .range_in(range_in),
        .bias_en(bias_en), .hold(hold), .holdb(holdb), .rst(rst), .rstb(rstb),
        .range_q(range_q), .range_qb(range_qb)
    );

    ladder model (.clk(clk), .rst(rst), .range_q(range_q), .vin(vin), .vout(vout));

    // clock
    bit  clock_run = 1'b0;
    real half_ns = NARROW_HALF_NS;

    initial forever begin
        wait (clock_run);
        #(half_ns) clk = ~clk;
    end

    // failures
    bit    checking = 1'b0;
    int    failures = 0;
    string scene = "power-up";

    function automatic void fail(string text);
        failures++;
        if (failures <= MESSAGES)
            $display("logic_tb: %0.3f us, %s: %s", $realtime / 1000.0, scene, text);
        else if (failures == MESSAGES + 1)
            $display("logic_tb: further failures not printed");
    endfunction

    // expected state, from the edges seen with EN high
    int   en_edges = 0;
    logic range_last = 1'b0;
    logic range_older = 1'b0;
    logic range_oldest = 1'b0;

    always @(posedge clk) begin
        if (en) begin
            en_edges++;
            range_oldest = range_older;
            range_older = range_last;
            range_last = range_in;
        end
    end

    always @(negedge en) en_edges = 0;

    task automatic compare(string name, logic seen, logic wanted);
        if (seen !== wanted) fail($sformatf("%s is %b, expected %b", name, seen, wanted));
    endtask

    // A change of range_q at the last edge clears the integrators for one cycle.
    task automatic verify();
        logic bias, clamped, held, range, range_before;
        bias = en && en_edges >= 2;
        clamped = !(en && en_edges >= 2 + HOLD_EDGES);
        range = bias ? range_older : 1'b0;
        range_before = (en && en_edges >= 3) ? range_oldest : 1'b0;
        held = !(en && en_edges >= 2 + RESET_EDGES) || range != range_before;
        compare("bias_en", bias_en, bias);
        compare("hold", hold, clamped);
        compare("holdb", holdb, !clamped);
        compare("rst", rst, held);
        compare("rstb", rstb, !held);
        compare("range_q", range_q, range);
        compare("range_qb", range_qb, !range);
        if (rst && vout != VCM) fail($sformatf("vout is %f V with rst high", vout));
    endtask

    // Every check runs 1 ns after the event, so that the outputs have taken their new value.
    always @(clk or en or range_in) begin
        #1;
        if (checking) verify();
    end

    realtime moved = 0.0;

    always @(vout) begin
        if (vout != VCM) moved = $realtime;
        #1;
        if (checking && rst && vout != VCM) fail($sformatf("vout moves to %f V with rst high", vout));
    end

    // outputs change only at a clock edge or when EN falls
    realtime last_edge = -1.0;
    realtime last_clear = -1.0;

    always @(posedge clk) last_edge = $realtime;
    always @(negedge en) last_clear = $realtime;

    always @(bias_en or hold or holdb or rst or rstb or range_q or range_qb) begin
        if (checking && $realtime != last_edge && $realtime != last_clear)
            fail("an output changes away from a clock edge and an EN fall");
    end

    // Reset count, and vout leaving VCM once rst falls after the count or a range clear. A range_q
    // change on the count's last edge holds rst for one more cycle, which is seen mid-cycle.
    int      counted = 0;
    bit      first_release = 1'b0;
    bit      extended = 1'b0;
    logic    range_mid = 1'b0;
    realtime released = 0.0;

    always @(posedge bias_en) begin
        counted = 0;
        first_release = 1'b1;
        extended = 1'b0;
    end
    always @(posedge clk) if (bias_en && rst) counted++;

    always @(negedge clk) begin
        if (bias_en && rst && counted == RESET_EDGES && range_q != range_mid) extended = 1'b1;
        range_mid = range_q;
    end

    always @(negedge rst) begin
        if (checking) begin
            if (first_release && counted != RESET_EDGES + int'(extended))
                fail($sformatf("rst falls %0d counted edges after bias_en", counted));
            first_release = 1'b0;
            if (vout != VCM) fail($sformatf("vout is %f V as rst falls", vout));
            released = $realtime;
            repeat (MOVE_EDGES) @(posedge clk);
            #1;
            if (!rst && moved <= released)
                fail($sformatf("vout still at VCM %0d edges after rst fell", MOVE_EDGES));
        end
    end

    // stimulus: every change is placed away from the clock edges
    task automatic edges(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic set_clock(real half);
        half_ns = half;
        edges(3);
    endtask

    task automatic start_up(logic range_level, real offset_v);
        @(posedge clk);
        #(half_ns / 2);
        range_in = range_level;
        vin = VCM + offset_v;
        en = 1'b1;
    endtask

    task automatic shut_down();
        @(posedge clk);
        #(half_ns / 2);
        en = 1'b0;
        edges(2);
    endtask

    task automatic stop_clock(logic level);
        if (level) @(negedge clk);
        else @(posedge clk);
        clock_run = 1'b0;
        @(clk);
    endtask

    function automatic real clock_of(int index);
        return index[0] ? WIDE_HALF_NS : NARROW_HALF_NS;
    endfunction

    function automatic real offset_of(int index);
        return index[0] ? -0.2 : 0.2;
    endfunction

    initial begin
        real places[4];
        int  runs;

        runs = 0;

        // EN low clears every register before the clock starts
        #5;
        en = 1'b0;
        #5;
        checking = 1'b1;
        clock_run = 1'b1;
        edges(4);

        scene = "start-up at 128 kHz";
        start_up(1'b0, 0.2);
        edges(RUN_EDGES);
        shut_down();

        scene = "start-up at 512 kHz";
        set_clock(WIDE_HALF_NS);
        start_up(1'b1, -0.2);
        edges(RUN_EDGES);
        shut_down();

        // EN dropped after each edge before the release, in phase 1 and in phase 2
        for (int edge_index = 1; edge_index < 2 + RESET_EDGES; edge_index++) begin
            for (int phase = 1; phase <= 2; phase++) begin
                scene = $sformatf("EN dropped in phase %0d after edge %0d", phase, edge_index);
                set_clock(clock_of(runs));
                start_up(runs[0], offset_of(runs));
                edges(edge_index);
                #(phase == 1 ? half_ns / 2 : 1.5 * half_ns);
                en = 1'b0;
                edges(2);
                start_up(!runs[0], offset_of(runs + 1));
                edges(RUN_EDGES);
                shut_down();
                runs++;
            end
        end

        // RANGE changed just after each edge, mid phase 1, mid phase 2 and just before the next edge
        for (int edge_index = 0; edge_index <= 2 + RESET_EDGES + 2; edge_index++) begin
            for (int place = 0; place < 4; place++) begin
                set_clock(clock_of(runs));
                places = '{NEAR_EDGE_NS, half_ns / 2, 1.5 * half_ns, 2 * half_ns - NEAR_EDGE_NS};
                if (edge_index == 0 && places[place] <= half_ns / 2) continue;
                scene = $sformatf("RANGE changed %0.1f ns after edge %0d", places[place], edge_index);
                start_up(runs[0], offset_of(runs));

                // start_up returns half a phase after edge 0
                if (edge_index == 0) #(places[place] - half_ns / 2);
                else begin
                    edges(edge_index);
                    #(places[place]);
                end
                range_in = ~range_in;
                edges(RUN_EDGES);
                shut_down();
                runs++;
            end
        end

        // EN falls and rises with the clock stopped, during the count and after the release
        for (int level = 0; level <= 1; level++) begin
            for (int count_edges = 10; count_edges <= RUN_EDGES; count_edges += RUN_EDGES - 10) begin
                scene = $sformatf("EN low with the clock stopped at %0d, %0d edges after EN rose",
                                  level, count_edges);
                set_clock(clock_of(runs));
                start_up(1'b1, offset_of(runs));
                edges(count_edges);
                stop_clock(level[0]);
                #(half_ns);
                en = 1'b0;
                #(2 * half_ns);
                range_in = ~range_in;
                #(2 * half_ns);
                en = 1'b1;
                #(4 * half_ns);
                clock_run = 1'b1;
                edges(RUN_EDGES);
                shut_down();
                runs++;
            end
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
