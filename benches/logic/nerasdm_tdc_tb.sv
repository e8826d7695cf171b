// nerasdm_tdc testbench
`timescale 1ps / 1ps

module nerasdm_tdc_tb;

    // clock and source
    localparam longint CLOCK_PS = 50_000;
    localparam longint FIRST_RISE_PS = 25_000;
    localparam real B = 0.6;
    localparam real KAPPA_DELTA = 3.0e-6;  // kappa 10 us, delta 0.3 V
    localparam int COUNT_MAX = 1023;

    // An edge this close to a rising clock edge may be sampled on either side of it, as a real
    // flop would resolve it, so the scoreboard accepts both counts for such an edge.
    localparam longint WINDOW_PS = 50;

    // PD, reset and stall changes never come closer than this to an edge of uncertain sample,
    // so that only the count of such a word is in doubt.
    localparam longint MARGIN_CYCLES = 12;

    localparam int DRAIN_CYCLES = 40;
    localparam int TIMEOUT_CYCLES = 5000;
    localparam int SHOWN_MISMATCHES = 30;

    // plan sizes
    localparam int MAX_PAIRS = 2048;
    localparam int MAX_EDGES = 2 * MAX_PAIRS;
    localparam int MAX_CONTROLS = 256;
    localparam int MAX_EVENTS = MAX_EDGES + MAX_CONTROLS;
    localparam int MAX_WORDS = 8192;
    localparam int MAX_SEGMENTS = 16;
    localparam int MAX_SCHEDULED = 16;

    // event kinds
    localparam int EVENT_EDGE = 0;
    localparam int EVENT_PD_ON = 1;
    localparam int EVENT_PD_OFF = 2;
    localparam int EVENT_RESET_ON = 3;
    localparam int EVENT_RESET_OFF = 4;
    localparam int EVENT_STALL_ON = 5;
    localparam int EVENT_STALL_OFF = 6;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic asdm = 1'b0;
    logic pd = 1'b0;
    logic ack = 1'b0;
    logic stall = 1'b0;
    logic level, partial, saturated, valid, overrun;
    logic [9:0] count;

    nerasdm_tdc dut (
        .clk(clk), .rst_n(rst_n), .asdm(asdm), .pd(pd), .ack(ack),
        .level(level), .count(count), .partial(partial), .saturated(saturated),
        .valid(valid), .overrun(overrun)
    );

    always #(CLOCK_PS / 2) clk = ~clk;

    // random numbers from a fixed seed
    longint unsigned random_state = 64'h6e65_7261_7364_6d31;

    function automatic real uniform();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 7);
        random_state = random_state ^ (random_state << 17);
        return (random_state >> 11) / 9007199254740992.0;
    endfunction

    function automatic int pick(int choices);
        return $rtoi(uniform() * choices);
    endfunction

    // clock arithmetic
    function automatic longint clock_rise(longint index);
        return FIRST_RISE_PS + index * CLOCK_PS;
    endfunction

    function automatic longint sample_index(longint t);
        if (t < FIRST_RISE_PS) return 0;
        return (t - FIRST_RISE_PS) / CLOCK_PS + 1;
    endfunction

    function automatic longint sample_phase(longint t);
        return (t - FIRST_RISE_PS + 4 * CLOCK_PS) % CLOCK_PS;
    endfunction

    function automatic longint sample_low(longint t);
        return sample_phase(t) <= WINDOW_PS ? sample_index(t) - 1 : sample_index(t);
    endfunction

    function automatic longint sample_high(longint t);
        return CLOCK_PS - sample_phase(t) <= WINDOW_PS ? sample_index(t) + 1 : sample_index(t);
    endfunction

    function automatic bit uncertain(longint t);
        return sample_low(t) != sample_high(t);
    endfunction

    // plan: OUT edges of the source
    longint edge_time [MAX_EDGES];
    bit     edge_level [MAX_EDGES];
    int     edge_pair [MAX_EDGES];
    real    pair_x [MAX_PAIRS];
    bit     pair_driven [MAX_PAIRS];
    int     edge_count = 0;
    int     pair_count = 0;
    longint cursor;

    // plan: PD, reset and reader stalls
    longint control_time [MAX_CONTROLS];
    int     control_kind [MAX_CONTROLS];
    int     control_count = 0;

    // plan: every event in time order
    longint event_time [MAX_EVENTS];
    int     event_kind [MAX_EVENTS];
    int     event_edge [MAX_EVENTS];
    int     event_count = 0;

    string  segment_name [MAX_SEGMENTS];
    longint segment_end [MAX_SEGMENTS];
    int     segment_pairs [MAX_SEGMENTS];
    int     segment_count = 0;

    bit planned = 0;
    bit finished = 0;
    int failures = 0;
    int shown = 0;

    task automatic fail(input string message);
        failures++;
        if (shown < SHOWN_MISMATCHES) $display("  mismatch at %0.3f us: %s", $time / 1.0e6, message);
        else if (shown == SHOWN_MISMATCHES) $display("  further mismatches are counted but not shown");
        shown++;
    endtask

    function automatic int width_ps(real seconds);
        return $rtoi(seconds * 1.0e12 + 0.5);
    endfunction

    task automatic add_edge(input longint t, input bit new_level);
        edge_time[edge_count] = t;
        edge_level[edge_count] = new_level;
        edge_pair[edge_count] = pair_count;
        edge_count++;
    endtask

    // add one high and one low width of the ASDM at input x
    task automatic add_pair(input real x);
        longint high, low;
        high = width_ps(2.0 * KAPPA_DELTA / (B - x));
        low = width_ps(2.0 * KAPPA_DELTA / (B + x));
        pair_x[pair_count] = x;
        pair_driven[pair_count] = 1;
        add_edge(cursor, 1'b1);
        add_edge(cursor + high, 1'b0);
        cursor += high + low;
        pair_count++;
    endtask

    // add a pair whose edges fall exactly on rising clock edges, at the input that its widths give
    task automatic add_pair_on_clock(input real x);
        longint rise, fall, next_rise;
        rise = clock_rise(sample_index(cursor));
        fall = clock_rise(sample_index(rise + width_ps(2.0 * KAPPA_DELTA / (B - x))));
        next_rise = clock_rise(sample_index(fall + width_ps(2.0 * KAPPA_DELTA / (B + x))));
        pair_x[pair_count] = B * real'((fall - rise) - (next_rise - fall)) / (next_rise - rise);
        pair_driven[pair_count] = 1;
        cursor = rise;
        add_edge(rise, 1'b1);
        add_edge(fall, 1'b0);
        cursor = next_rise;
        pair_count++;
    endtask

    // add a stopped output: high and low widths that no input gives
    task automatic add_stopped(input longint high, input longint low);
        pair_x[pair_count] = 0.0;
        pair_driven[pair_count] = 0;
        add_edge(cursor, 1'b1);
        add_edge(cursor + high, 1'b0);
        cursor += high + low;
        pair_count++;
    endtask

    function automatic real full_scale_input();
        return B * (uniform() - 0.5);
    endfunction

    function automatic longint half_end(int index);
        return index + 1 < edge_count ? edge_time[index + 1] : cursor;
    endfunction

    function automatic longint mid_word(int index, real share);
        return edge_time[index] + $rtoi(share * (half_end(index) - edge_time[index]));
    endfunction

    task automatic add_control(input int kind, input longint t);
        // keep PD, reset and stall changes 1 ns clear of both clock edges
        if ((t - FIRST_RISE_PS + 4 * CLOCK_PS) % (CLOCK_PS / 2) < 1000
                || (t - FIRST_RISE_PS + 4 * CLOCK_PS) % (CLOCK_PS / 2) > CLOCK_PS / 2 - 1000)
            t += 3000;
        control_time[control_count] = t;
        control_kind[control_count] = kind;
        control_count++;
    endtask

    task automatic add_window(input int on_kind, input int first_half, input int halves);
        add_control(on_kind, mid_word(first_half, 0.2 + 0.2 * uniform()));
        add_control(on_kind + 1, mid_word(first_half + halves, 0.6 + 0.2 * uniform()));
    endtask

    task automatic close_segment(input string name, input int first_pair);
        segment_name[segment_count] = name;
        segment_end[segment_count] = cursor;
        segment_pairs[segment_count] = pair_count - first_pair;
        segment_count++;
    endtask

    // build the whole run
    task automatic plan_run();
        int first, block, half, edge_index, emit_index;
        longint rise, fall, target;

        // reset from time zero, with OUT already running
        cursor = 1_200_000 + $rtoi(uniform() * CLOCK_PS);
        first = pair_count;
        for (int i = 0; i < 20; i++) add_pair(full_scale_input());
        add_control(EVENT_RESET_OFF, 2_310_000);
        close_segment("reset at start", first);

        // normal running, prompt reader
        first = pair_count;
        for (int i = 0; i < 200; i++) add_pair(full_scale_input());
        for (int i = 0; i < 6; i++) add_pair_on_clock(full_scale_input());
        for (int i = 0; i < 4; i++) add_pair(full_scale_input());
        close_segment("normal running", first);

        // reader stalls of random length
        first = pair_count;
        for (block = 0; block < 10; block++) begin
            for (int i = 0; i < 10; i++) add_pair(full_scale_input());
            half = edge_count - 20 + pick(4);
            case (pick(6))
                0: add_window(EVENT_STALL_ON, half, 0);
                1: add_window(EVENT_STALL_ON, half, 1);
                2: add_window(EVENT_STALL_ON, half, 2);
                3: add_window(EVENT_STALL_ON, half, 3);
                4: add_window(EVENT_STALL_ON, half, 6);
                default: add_window(EVENT_STALL_ON, half, 10);
            endcase
        end

        // The reader resumes one cycle before, at and one cycle after the cycle in which a new
        // word arrives while the capture register holds a word, so the move and the arrival meet.
        for (int offset = -1; offset <= 1; offset++) begin
            for (int i = 0; i < 6; i++) add_pair(full_scale_input());
            edge_index = edge_count - 4;
            while (uncertain(edge_time[edge_index]) || uncertain(edge_time[edge_index - 1])) edge_index--;
            emit_index = sample_index(edge_time[edge_index]) + 2;
            add_control(EVENT_STALL_ON, mid_word(edge_index - 3, 0.5));
            add_control(EVENT_STALL_OFF, clock_rise(emit_index - 1 + offset) + 10_000);
        end
        close_segment("reader stalls", first);

        // PD asserted and released in mid-word, sometimes within one width
        first = pair_count;
        for (block = 0; block < 8; block++) begin
            for (int i = 0; i < 7; i++) add_pair(full_scale_input());
            half = edge_count - 14 + pick(4);
            add_window(EVENT_PD_ON, half, block % 3 == 0 ? 0 : 1 + pick(5));
        end
        for (int i = 0; i < 4; i++) add_pair(full_scale_input());
        close_segment("power-down", first);

        // reset asserted and released in mid-word
        first = pair_count;
        for (block = 0; block < 8; block++) begin
            for (int i = 0; i < 7; i++) add_pair(full_scale_input());
            half = edge_count - 14 + pick(4);
            add_window(EVENT_RESET_ON, half, block % 3 == 1 ? 0 : 1 + pick(5));
        end
        for (int i = 0; i < 4; i++) add_pair(full_scale_input());
        close_segment("reset", first);

        // stopped output, high and low, beyond 1023 counts
        first = pair_count;
        rise = cursor;
        fall = rise + 2600 * CLOCK_PS + 18_437;
        target = clock_rise(sample_index(fall + 1400 * CLOCK_PS)) + 20_000;
        add_stopped(fall - rise, target - fall);

        // exactly 1024, 1023 and 2046 counts, edges in mid-cycle
        add_stopped(1024 * CLOCK_PS, 1023 * CLOCK_PS);
        add_stopped(2046 * CLOCK_PS, 1500 * CLOCK_PS + 31_700);

        // PD inside a stopped high
        rise = cursor;
        add_stopped(3000 * CLOCK_PS + 7_300, 900 * CLOCK_PS + 11_100);
        add_control(EVENT_PD_ON, rise + 1500 * CLOCK_PS + 13_000);
        add_control(EVENT_PD_OFF, rise + 1800 * CLOCK_PS + 29_000);

        // reader stall across three saturated lows
        rise = cursor;
        add_stopped(300 * CLOCK_PS + 21_900, 4000 * CLOCK_PS + 3_300);
        fall = rise + 300 * CLOCK_PS + 21_900;
        add_control(EVENT_STALL_ON, fall + 500 * CLOCK_PS + 17_000);
        add_control(EVENT_STALL_OFF, fall + 3500 * CLOCK_PS + 17_000);

        // reader stall across a saturated high and the rest of that high
        for (int i = 0; i < 3; i++) add_pair(0.0);
        rise = cursor;
        add_stopped(1500 * CLOCK_PS + 13_300, 200 * CLOCK_PS + 7_700);
        add_control(EVENT_STALL_ON, rise - 100 * CLOCK_PS + 9_000);
        add_control(EVENT_STALL_OFF, rise + 1510 * CLOCK_PS + 9_000);
        add_pair(0.0);

        // reset inside a stopped high
        rise = cursor;
        add_stopped(2200 * CLOCK_PS + 40_100, 600 * CLOCK_PS + 8_800);
        add_control(EVENT_RESET_ON, rise + 1100 * CLOCK_PS + 31_000);
        add_control(EVENT_RESET_OFF, rise + 1300 * CLOCK_PS + 6_000);
        for (int i = 0; i < 4; i++) add_pair(full_scale_input());
        close_segment("stopped output", first);

        // inputs at and near the ends of full scale
        first = pair_count;
        for (int i = 0; i < 100; i++)
            case (pick(4))
                0: add_pair(0.5 * B);
                1: add_pair(-0.5 * B);
                2: add_pair(B * (0.45 + 0.05 * uniform()));
                default: add_pair(-B * (0.45 + 0.05 * uniform()));
            endcase
        close_segment("ends of full scale", first);

        first = pair_count;
        for (int i = 0; i < 100; i++) add_pair(full_scale_input());
        close_segment("normal running", first);

        // close the last low
        add_edge(cursor, 1'b1);

        merge_events();
        check_plan();
    endtask

    // merge edges and controls by time
    task automatic merge_events();
        int edge_index = 0;
        int control_index = 0;
        int order [MAX_CONTROLS];
        int held;

        for (int i = 0; i < control_count; i++) order[i] = i;
        for (int i = 1; i < control_count; i++)
            for (int j = i; j > 0 && control_time[order[j]] < control_time[order[j - 1]]; j--) begin
                held = order[j];
                order[j] = order[j - 1];
                order[j - 1] = held;
            end

        while (edge_index < edge_count || control_index < control_count) begin
            if (control_index >= control_count
                    || (edge_index < edge_count && edge_time[edge_index] <= control_time[order[control_index]])) begin
                event_time[event_count] = edge_time[edge_index];
                event_kind[event_count] = EVENT_EDGE;
                event_edge[event_count] = edge_index;
                edge_index++;
            end else begin
                event_time[event_count] = control_time[order[control_index]];
                event_kind[event_count] = control_kind[order[control_index]];
                event_edge[event_count] = -1;
                control_index++;
            end
            event_count++;
        end
    endtask

    // An edge of uncertain sample next to a PD, reset or stall change would make the expected
    // words themselves uncertain, so the plan refuses it, including the saturations that follow.
    task automatic check_plan();
        longint distance;
        int uncertain_edges = 0;
        if (pair_count > MAX_PAIRS || edge_count > MAX_EDGES || control_count > MAX_CONTROLS
                || segment_count > MAX_SEGMENTS)
            fail("plan: the run does not fit the bench's arrays");
        for (int e = 0; e < edge_count; e++) begin
            if (!uncertain(edge_time[e])) continue;
            uncertain_edges++;
            for (int c = 0; c < control_count; c++)
                for (int m = 0; m <= (half_end(e) - edge_time[e] > COUNT_MAX * CLOCK_PS ? 4 : 0); m++) begin
                    distance = sample_index(control_time[c]) - sample_index(edge_time[e]) - m * COUNT_MAX;
                    if (distance < 0) distance = -distance;
                    if (distance < MARGIN_CYCLES)
                        fail($sformatf("plan: edge %0d of uncertain sample lies %0d cycles from control %0d",
                                       e, distance, c));
                end
        end
        $display("plan: %0d pairs, %0d edges (%0d within %0d ps of a clock edge), %0d PD, reset and stall changes",
                 pair_count, edge_count, uncertain_edges, WINDOW_PS, control_count);
    endtask

    // play the plan
    initial begin
        $display("nerasdm_tdc bench: planning");
        plan_run();
        planned = 1;
        for (int i = 0; i < event_count; i++) begin
            #(event_time[i] - $time);
            case (event_kind[i])
                EVENT_EDGE: asdm = edge_level[event_edge[i]];
                EVENT_PD_ON: pd = 1'b1;
                EVENT_PD_OFF: pd = 1'b0;
                EVENT_RESET_ON: rst_n = 1'b0;
                EVENT_RESET_OFF: rst_n = 1'b1;
                EVENT_STALL_ON: stall = 1'b1;
                EVENT_STALL_OFF: stall = 1'b0;
            endcase
        end
        repeat (DRAIN_CYCLES) @(posedge clk);
        @(negedge clk);
        finish_run();
    end

    // expected words: level, count range, flags, and the edges that bound them
    bit level_of [MAX_WORDS];
    int count_low [MAX_WORDS];
    int count_high [MAX_WORDS];
    bit partial_of [MAX_WORDS];
    bit saturated_of [MAX_WORDS];
    bit overrun_of [MAX_WORDS];
    int first_edge_of [MAX_WORDS];
    int last_edge_of [MAX_WORDS];
    int word_count = 0;

    int scheduled_word [MAX_SCHEDULED];
    longint scheduled_cycle [MAX_SCHEDULED];
    int scheduled_count = 0;

    // model state
    longint cycle = 0;
    int next_event = 0;
    bit counting = 0;
    bit pd_on = 0;
    bit reset_on = 1;
    bit present_level = 0;
    bit fresh = 1;
    longint start, start_low, start_high;
    int start_edge = -1;
    int capture_word, held_word;
    bit capture_full = 0;
    bit model_valid = 0;
    bit model_ack = 0;
    int lost_words = 0;

    // words in the order that the reader takes them, from the model and from the logic
    int expected [MAX_WORDS];
    int expected_count = 0;
    logic       taken_level [MAX_WORDS];
    logic [9:0] taken_count [MAX_WORDS];
    logic       taken_partial [MAX_WORDS];
    logic       taken_saturated [MAX_WORDS];
    logic       taken_overrun [MAX_WORDS];
    int taken = 0;
    int compared = 0;

    task automatic schedule_word(input longint at_cycle, input bit word_level, input int low, input int high,
                                 input bit is_saturated, input int last_edge);
        level_of[word_count] = word_level;
        count_low[word_count] = low;
        count_high[word_count] = high;
        partial_of[word_count] = fresh;
        saturated_of[word_count] = is_saturated;
        overrun_of[word_count] = 1'b0;
        first_edge_of[word_count] = start_edge;
        last_edge_of[word_count] = last_edge;
        scheduled_word[scheduled_count] = word_count;
        scheduled_cycle[scheduled_count] = at_cycle;
        scheduled_count++;
        word_count++;
        fresh = 1'b0;
    endtask

    task automatic release_count(input longint at_cycle);
        counting = 1'b1;
        fresh = 1'b1;
        start = at_cycle;
        start_low = at_cycle;
        start_high = at_cycle;
        start_edge = -1;
    endtask

    // reset clears the model at once, as it clears the logic
    always @(negedge rst_n) begin
        reset_on = 1'b1;
        counting = 1'b0;
        scheduled_count = 0;
        capture_full = 1'b0;
        model_valid = 1'b0;
        model_ack = 1'b0;
    end

    // check that reset cleared every output
    always @(negedge rst_n) begin
        #1000;
        if (valid !== 1'b0 || level !== 1'b0 || count !== 10'd0 || partial !== 1'b0
                || saturated !== 1'b0 || overrun !== 1'b0)
            fail($sformatf("outputs not cleared by reset: level %b count %0d partial %b saturated %b valid %b overrun %b",
                           level, count, partial, saturated, valid, overrun));
    end

    // model, one step a rising clock edge
    always @(posedge clk) begin
        if (planned && !finished) model_step();
        cycle++;
    end

    task automatic model_step();
        int emit, edge_index, word_index;
        bit ended, move, lost;
        longint low, high;

        if ($time != clock_rise(cycle)) fail("model out of step with the clock");

        // saturate a width that has held through 1023 samples
        if (counting && cycle == start + COUNT_MAX + 1) begin
            schedule_word(cycle + 1, present_level, COUNT_MAX, COUNT_MAX, 1'b1, -1);
            start += COUNT_MAX;
            start_low += COUNT_MAX;
            start_high += COUNT_MAX;
            start_edge = -1;
        end

        // apply the events sampled at this edge
        while (next_event < event_count && sample_index(event_time[next_event]) <= cycle) begin
            case (event_kind[next_event])
                EVENT_EDGE: begin
                    edge_index = event_edge[next_event];
                    ended = present_level;
                    present_level = edge_level[edge_index];
                    if (counting && cycle - start >= 1) begin
                        low = sample_low(event_time[next_event]) - start_high;
                        high = sample_high(event_time[next_event]) - start_low;
                        schedule_word(cycle + 2, ended, low, high, 1'b0, edge_index);
                        start = cycle;
                        start_low = sample_low(event_time[next_event]);
                        start_high = sample_high(event_time[next_event]);
                        start_edge = edge_index;
                    end
                end
                EVENT_PD_ON: begin
                    pd_on = 1'b1;
                    counting = 1'b0;
                    for (int i = 0; i < scheduled_count; i++)
                        if (scheduled_cycle[i] > cycle + 1) begin
                            scheduled_cycle[i] = scheduled_cycle[scheduled_count - 1];
                            scheduled_word[i] = scheduled_word[scheduled_count - 1];
                            scheduled_count--;
                            i--;
                        end
                end
                EVENT_PD_OFF: begin
                    pd_on = 1'b0;
                    if (!reset_on) release_count(cycle);
                end
                EVENT_RESET_OFF: begin
                    reset_on = 1'b0;
                    if (!pd_on) release_count(cycle);
                end
                default: ;
            endcase
            next_event++;
        end
        if (reset_on) return;

        // double buffer
        emit = -1;
        for (int i = 0; i < scheduled_count; i++) begin
            if (scheduled_cycle[i] < cycle) fail("model word scheduled in the past");
            if (scheduled_cycle[i] == cycle) begin
                emit = scheduled_word[i];
                scheduled_cycle[i] = scheduled_cycle[scheduled_count - 1];
                scheduled_word[i] = scheduled_word[scheduled_count - 1];
                scheduled_count--;
                break;
            end
        end
        move = capture_full && (!model_valid || model_ack);
        lost = emit >= 0 && capture_full && !move;
        if (move) begin
            held_word = capture_word;
            model_valid = 1'b1;
        end else if (model_ack) begin
            model_valid = 1'b0;
        end
        if (emit >= 0) begin
            overrun_of[emit] = lost;
            if (lost && saturated_of[capture_word]) partial_of[emit] = 1'b1;
            capture_word = emit;
            capture_full = 1'b1;
            if (lost) lost_words++;
        end else if (move) begin
            capture_full = 1'b0;
        end
    endtask

    // model reader: takes the held word at the falling edge unless stalled
    always @(negedge clk) begin
        if (planned && !finished) begin
            if (rst_n === 1'b1 && model_valid && !stall) begin
                expected[expected_count] = held_word;
                expected_count++;
                model_ack = 1'b1;
            end else begin
                model_ack = 1'b0;
            end
        end
    end

    // word file for the decoder
    integer words_file = 0;
    string words_path;
    initial begin
        if ($value$plusargs("words=%s", words_path)) begin
            words_file = $fopen(words_path, "w");
            if (!words_file) $display("error: cannot write %s", words_path);
            else $fdisplay(words_file, "# words taken by the reader of nerasdm_tdc_tb, generated by that bench");
        end
    end

    // reader of the logic, with the same rule, acknowledging at the next rising edge
    bit valid_unknown = 0;
    always @(negedge clk) begin
        if (planned && !finished) begin
            if (rst_n === 1'b1 && $isunknown(valid)) begin
                if (!valid_unknown) fail("valid is unknown");
                valid_unknown = 1;
            end else begin
                valid_unknown = 0;
            end
            if (rst_n === 1'b1 && valid === 1'b1 && !stall) begin
                taken_level[taken] = level;
                taken_count[taken] = count;
                taken_partial[taken] = partial;
                taken_saturated[taken] = saturated;
                taken_overrun[taken] = overrun;
                if (words_file) $fdisplay(words_file, "%b %0d %b %b %b", level, count, partial, saturated, overrun);
                taken++;
                ack <= 1'b1;
            end else begin
                ack <= 1'b0;
            end
            #1 compare_words();
        end
    end

    // compare the taken words with the expected ones in order
    int partial_words = 0;
    int saturated_words = 0;
    int overrun_words = 0;

    task automatic compare_words();
        int word;
        while (compared < taken && compared < expected_count) begin
            word = expected[compared];
            if (taken_level[compared] !== level_of[word])
                fail($sformatf("word %0d: level %b, expected %b", compared, taken_level[compared], level_of[word]));
            if ($isunknown(taken_count[compared]) || taken_count[compared] < count_low[word]
                    || taken_count[compared] > count_high[word])
                fail($sformatf("word %0d: count %0d, expected %0d..%0d", compared, taken_count[compared],
                               count_low[word], count_high[word]));
            if (taken_partial[compared] !== partial_of[word])
                fail($sformatf("word %0d: partial %b, expected %b", compared, taken_partial[compared], partial_of[word]));
            if (taken_saturated[compared] !== saturated_of[word])
                fail($sformatf("word %0d: saturated %b, expected %b", compared, taken_saturated[compared],
                               saturated_of[word]));
            if (taken_overrun[compared] !== overrun_of[word])
                fail($sformatf("word %0d: overrun %b, expected %b", compared, taken_overrun[compared], overrun_of[word]));
            partial_words += partial_of[word];
            saturated_words += saturated_of[word];
            overrun_words += overrun_of[word];
            decode_word(compared);
            compared++;
        end
    endtask

    // decode as the pulse-pair decoder does, and compare with the applied input
    int pending_high = -1;
    bit skip_next = 0;
    int decoded = 0;
    real worst_error = 0.0;
    real worst_share = 0.0;

    task automatic decode_word(input int index);
        int high_index, high_word, low_word, pair;
        real high, low, x, bound, error;

        if (taken_overrun[index] === 1'b1) pending_high = -1;
        if (taken_saturated[index] === 1'b1) skip_next = 1;
        if (taken_level[index] === 1'b1) begin
            pending_high = index;
            return;
        end
        if (pending_high < 0) return;
        high_index = pending_high;
        pending_high = -1;
        if (taken_partial[high_index] === 1'b1 || taken_saturated[high_index] === 1'b1
                || taken_partial[index] === 1'b1 || taken_saturated[index] === 1'b1)
            return;
        if (skip_next) begin
            skip_next = 0;
            return;
        end

        // a decoded pair must be one high and the low right after it, at one input
        high_word = expected[high_index];
        low_word = expected[index];
        if (first_edge_of[high_word] < 0 || last_edge_of[high_word] != first_edge_of[low_word]
                || edge_pair[first_edge_of[high_word]] != edge_pair[first_edge_of[low_word]]
                || !pair_driven[edge_pair[first_edge_of[high_word]]]) begin
            fail($sformatf("words %0d and %0d decoded as a pair, but they are not one high and the low after it",
                           high_index, index));
            return;
        end
        pair = edge_pair[first_edge_of[high_word]];

        // one count of error on each width moves x by at most 2 b/(high + low)
        high = taken_count[high_index];
        low = taken_count[index];
        x = B * (high - low) / (high + low);
        bound = 2.0 * B * (1.0 + real'(WINDOW_PS) / CLOCK_PS) / (high + low) + 1.0e-6;
        error = x - pair_x[pair];
        if (error < 0) error = -error;
        if (error > bound)
            fail($sformatf("pair %0d decodes to %0.5f V for an input of %0.5f V, %0.5f V beyond the %0.5f V of one count",
                           pair, x, pair_x[pair], error - bound, bound));
        if (error > worst_error) worst_error = error;
        if (error / bound > worst_share) worst_share = error / bound;
        decoded++;
    endtask

    // progress at the end of each sequence
    initial begin
        int last_taken, last_lost, last_decoded, last_partial, last_saturated, last_overrun;
        last_taken = 0;
        last_lost = 0;
        last_decoded = 0;
        last_partial = 0;
        last_saturated = 0;
        last_overrun = 0;
        wait (planned);
        for (int i = 0; i < segment_count; i++) begin
            #(segment_end[i] + 1 - $time);
            $display("%8.3f ms  %-20s %3d pairs, %4d words taken, %2d lost, %2d overrun, %2d partial, %2d saturated, %3d pairs decoded, failures so far %0d",
                     $time / 1.0e9, segment_name[i], segment_pairs[i], compared - last_taken, lost_words - last_lost,
                     overrun_words - last_overrun, partial_words - last_partial, saturated_words - last_saturated,
                     decoded - last_decoded, failures);
            last_taken = compared;
            last_lost = lost_words;
            last_decoded = decoded;
            last_partial = partial_words;
            last_saturated = saturated_words;
            last_overrun = overrun_words;
        end
    end

    // bound the run by clock cycles
    always @(posedge clk) begin
        if (planned && !finished && cycle > sample_index(event_time[event_count - 1]) + DRAIN_CYCLES + TIMEOUT_CYCLES) begin
            fail("time-out: the run went past its last planned cycle");
            finish_run();
        end
    end

    task automatic finish_run();
        finished = 1;
        compare_words();
        if (taken != expected_count)
            for (int i = compared; i < (taken > expected_count ? taken : expected_count); i++)
                fail(taken > expected_count ? $sformatf("word %0d taken but none expected", i)
                                            : $sformatf("word %0d expected but never taken", i));

        // every sequence must have been exercised
        if (compared == 0) fail("no word was checked");
        if (decoded == 0) fail("no pair was decoded");
        if (lost_words == 0 || overrun_words == 0) fail("no word was lost, so overrun was never checked");
        if (partial_words == 0) fail("no partial word was checked");
        if (saturated_words == 0) fail("no saturated word was checked");

        $display("checked %0d words (%0d lost to stalls, %0d overrun, %0d partial, %0d saturated), %0d pairs decoded",
                 compared, lost_words, overrun_words, partial_words, saturated_words, decoded);
        $display("worst decoding error %0.4f%% FS, %0.2f of the one-count bound", 100.0 * worst_error / B, worst_share);
        if (words_file) $fclose(words_file);
        $display("failures = %0d", failures);
        $finish;
    endtask

    final begin
        if (!finished) begin
            failures++;
            $display("error: the bench ended before its last planned event");
            $display("failures = %0d", failures);
        end
    end

endmodule
