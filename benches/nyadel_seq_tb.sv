// Self-checking testbench of the wake-up sequencer, for Icarus
`timescale 1ns / 1ps

module nyadel_seq_tb;

    localparam real PERIOD = 25.0;
    localparam int RST_EDGE = 43;
    localparam int READY_EDGE = 59;

    // A release this close to a clock edge may be captured on that edge or on the next one.
    localparam real WINDOW = 0.5;

    // Outputs are compared this long after each tick edge, unless EN or PORB moved within SETTLE.
    localparam real SAMPLE = 10.0;
    localparam real SETTLE = 3.0;

    localparam int LONG_RUN = 10500;
    localparam int REPORTED = 10;

    integer seed = 1;
    integer sequences_wanted = 300;

    // stimulus
    reg tick = 1'b0;
    reg clock_on = 1'b1;
    reg follow_macro = 1'b0;
    reg gate_open = 1'b1;
    reg en = 1'b0;
    reg porb = 1'b0;
    wire clk = tick & gate_open;
    wire rst, ready;

    nyadel_seq dut (.clk(clk), .en(en), .porb(porb), .rst(rst), .ready(ready));

    always #(PERIOD / 2) tick = ~tick;

    // Latch-based gate as in the macro: its enable is taken while the tick is low. With
    // follow_macro set the clock also stops while READY is high or EN is low.
    wire gate_enable = clock_on && (!follow_macro || (en && ready !== 1'b1));
    always @* if (!tick) gate_open = gate_enable;

    // reference model of the sequence
    wire released = en && porb;
    realtime release_time = 0;
    realtime edge_before = -1.0e9;
    realtime first_after = 0;
    realtime last_edge = -1.0e9;
    realtime last_input = -1.0e9;
    integer edges_after = 0;
    reg [1:0] alive = 2'b11;
    reg seen_ready = 1'b0;
    reg near_edge_counted = 1'b0;

    integer mismatches = 0;
    integer cycles = 0;
    integer sequences = 0;
    integer completed = 0;
    integer near_edge = 0;
    integer runts = 0;
    integer stops = 0;
    integer longest = 0;

    always @(en or porb) last_input = $realtime;

    always @(posedge released) begin
        release_time = $realtime;
        edge_before = last_edge;
        edges_after = 0;
        alive = 2'b11;
        seen_ready = 1'b0;
        near_edge_counted = 1'b0;
        sequences = sequences + 1;
    end

    always @(posedge clk) begin
        last_edge = $realtime;
        if (released) begin
            edges_after = edges_after + 1;
            if (edges_after == 1) first_after = $realtime;
            if (edges_after > longest) longest = edges_after;
        end
    end

    // release just after an edge, or just before the first edge that follows it
    function automatic after_edge;
        after_edge = release_time - edge_before <= WINDOW;
    endfunction

    function automatic before_edge;
        before_edge = edges_after >= 1 && first_after - release_time <= WINDOW;
    endfunction

    function automatic ambiguous;
        ambiguous = after_edge() || before_edge();
    endfunction

    // Sequence edge number of the latest clock edge, counting the capture edge as 1, for the
    // early (bit 1) and late (bit 0) choice of capture edge.
    function automatic integer edge_number(input integer late);
        if (after_edge())
            edge_number = edges_after + 1 - late;
        else if (before_edge())
            edge_number = edges_after - late;
        else
            edge_number = edges_after;
    endfunction

    task automatic compare;
        reg [1:0] matching;
        reg expected_rst, expected_ready;
        integer late, number;
        begin
            matching = 2'b00;
            for (late = 0; late < 2; late = late + 1) begin
                if (!released) begin
                    expected_rst = 1'b1;
                    expected_ready = 1'b0;
                end else begin
                    number = edge_number(late);
                    expected_rst = number < RST_EDGE;
                    expected_ready = number >= READY_EDGE;
                end
                if (alive[1 - late] && rst === expected_rst && ready === expected_ready)
                    matching[1 - late] = 1'b1;
            end

            cycles = cycles + 1;
            if (matching != 2'b00) begin
                alive = matching;
            end else begin
                mismatches = mismatches + 1;
                if (mismatches <= REPORTED)
                    $display("mismatch at %0.3f ns: rst %b ready %b, en %b porb %b, %0d edges after release at %0.3f ns",
                             $realtime, rst, ready, en, porb, edges_after, release_time);
            end

            if (released && ready === 1'b1 && !seen_ready) begin
                seen_ready = 1'b1;
                completed = completed + 1;
            end
            if (released && ambiguous() && !near_edge_counted) begin
                near_edge_counted = 1'b1;
                near_edge = near_edge + 1;
            end
        end
    endtask

    always @(posedge tick) begin
        #(SAMPLE);
        if ($realtime - last_input >= SETTLE) compare();
    end

    // stimulus helpers
    function automatic integer pick(input integer low, input integer high);
        pick = low + {$random(seed)} % (high - low + 1);
    endfunction

    // Edges placed just before, on and just after a tick edge, or anywhere in the period.
    task automatic place;
        real offsets [0:6];
        integer choice;
        begin
            offsets[0] = -1.0; offsets[1] = -0.2; offsets[2] = -0.01; offsets[3] = 0.0;
            offsets[4] = 0.01; offsets[5] = 0.2; offsets[6] = 1.0;
            @(posedge tick);
            if (pick(0, 1) == 0) begin
                choice = pick(0, 6);
                if (offsets[choice] < 0) #(PERIOD + offsets[choice]);
                else #(offsets[choice]);
            end else begin
                #(pick(0, 2499) * 0.01);
            end
        end
    endtask

    function automatic integer length;
        case (pick(0, 9))
            0, 1, 2: length = pick(1, 4);
            3, 4, 5: length = pick(38, 64);
            6, 7, 8: length = pick(5, 400);
            default: length = pick(400, 900);
        endcase
    endfunction

    task automatic clocks(input integer count);
        repeat (count) @(posedge tick);
    endtask

    // a low pulse of 2 to 20 ns on EN or PORB
    task automatic runt(input integer on_porb);
        begin
            if (on_porb) porb = 1'b0; else en = 1'b0;
            #(pick(200, 2000) * 0.01);
            if (on_porb) porb = 1'b1; else en = 1'b1;
            runts = runts + 1;
        end
    endtask

    task automatic stop_clock(input integer count);
        begin
            place();
            clock_on = 1'b0;
            stops = stops + 1;
            clocks(count);
            place();
            clock_on = 1'b1;
        end
    endtask

    // one random wake: inputs drop, come back in either order, and stay up for a while
    task automatic random_sequence;
        integer which, high_clocks, event_at;
        begin
            which = pick(0, 2);
            place();
            if (which != 1) en = 1'b0;
            if (which != 0) porb = 1'b0;

            if (pick(0, 3) == 0) #(pick(200, 2000) * 0.01);
            else clocks(length() - 1);
            if (pick(0, 4) == 0) stop_clock(pick(1, 20));

            place();
            if (which == 2 && pick(0, 1) == 0) begin
                porb = 1'b1;
                clocks(pick(0, 3));
                place();
            end
            en = 1'b1;
            porb = 1'b1;

            high_clocks = length();
            event_at = pick(0, high_clocks);
            clocks(event_at);
            case (pick(0, 5))
                0: runt(0);
                1: runt(1);
                2: stop_clock(pick(1, 100));
                default: ;
            endcase
            clocks(high_clocks - event_at);
        end
    endtask

    integer index;

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("sequences=%d", sequences_wanted)) sequences_wanted = 300;

        clocks(4);
        en = 1'b1;
        porb = 1'b1;
        clocks(80);

        // every edge placement of each input, with the clock running
        for (index = 0; index < 28; index = index + 1) begin
            place();
            if (index % 2) porb = 1'b0; else en = 1'b0;
            clocks(pick(1, 6));
            place();
            en = 1'b1;
            porb = 1'b1;
            clocks(70);
        end

        for (index = 0; index < sequences_wanted; index = index + 1)
            random_sequence();

        // long enabled run with the clock stopping and restarting
        place();
        en = 1'b0;
        clocks(3);
        place();
        en = 1'b1;
        for (index = 0; index < 10; index = index + 1) begin
            clocks(LONG_RUN / 10 - 20);
            stop_clock(pick(1, 20));
        end

        // the macro's own gate, with EN falling while the clock is stopped
        follow_macro = 1'b1;
        for (index = 0; index < 20; index = index + 1) begin
            clocks(pick(60, 200));
            place();
            en = 1'b0;
            clocks(pick(1, 40));
            place();
            en = 1'b1;
        end
        clocks(100);

        $display("mismatches = %0d", mismatches);
        $display("cycles = %0d", cycles);
        $display("sequences = %0d", sequences);
        $display("completed = %0d", completed);
        $display("near_edge_releases = %0d", near_edge);
        $display("runts = %0d", runts);
        $display("clock_stops = %0d", stops);
        $display("longest_clocks = %0d", longest);
        $display("end of bench");
        $finish;
    end

endmodule
