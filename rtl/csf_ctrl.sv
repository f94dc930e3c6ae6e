// Control logic of the channel-select filter, clocked by the 2 MHz reference.
module csf_ctrl (
    input  logic       clk_ref,
    input  logic       pd,          // high = power-down, asynchronous
    input  logic       vcc_ok,      // high = vcc present, asynchronous
    input  logic [6:0] code,
    input  logic [3:0] trim,
    output logic       run,         // high = operate, becomes pdn
    output logic       int_rst,     // high = loop integrator held at its reset level
    output logic       acq,         // high = loop in its fast acquisition mode
    output logic [6:0] m,           // code[6:4] as thermometer lines, m[0] first
    output logic [3:0] l,           // code[3:0]
    output logic [3:0] t,
    input  logic       lock_quiet,  // lock_det: vint moved less than its threshold over the window
    input  logic       lock_lost,   // lock_det: clk_ref has stopped, asynchronous
    output logic       lock_az,     // lock_det: auto-zero, samples vint at the window's start
    output logic       lock_tap,    // lock_det: compare plates on the threshold taps
    output logic       ready
);

    localparam logic [3:0] TRIM_POWER_ON = 4'd8;
    localparam int BIAS_CYCLES = 5;
    localparam int ACQ_CYCLES = 30;
    localparam int WINDOW_CYCLES = 8;
    localparam int QUIET_WINDOWS = 2;

    // RESET RELEASE
    logic [1:0] release_sync;
    logic       active;
    logic       reset;

    assign reset = pd || !vcc_ok;

    always_ff @(posedge clk_ref or posedge reset)
        if (reset) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};

    assign active = release_sync[1];

    // PIN SYNCHRONIZERS
    // The pins are asynchronous to clk_ref. A synchronised value is taken only after it has held
    // for two cycles, so bits that resolved in different cycles never reach the DAC together.
    logic [6:0] code_meta, code_sync, code_held, code_old;
    logic [3:0] trim_meta, trim_sync, trim_held, trim_old;

    always_ff @(posedge clk_ref or negedge active)
        if (!active) begin
            code_meta <= '0;
            code_sync <= '0;
            code_held <= '0;
            code_old  <= '0;
            trim_meta <= TRIM_POWER_ON;
            trim_sync <= TRIM_POWER_ON;
            trim_held <= TRIM_POWER_ON;
            trim_old  <= TRIM_POWER_ON;
        end else begin
            code_meta <= code;
            code_sync <= code_meta;
            code_held <= code_sync;
            code_old  <= code_held;
            trim_meta <= trim;
            trim_sync <= trim_meta;
            trim_held <= trim_sync;
            trim_old  <= trim_held;
        end

    // LOOP START
    // A stopped clk_ref (lock_lost) holds the integrator in reset at once, so vint waits at its
    // reset level and not at an end of its range, and the loop starts again with its reset and
    // acquisition once the clock has been back for two cycles, as after a release. The macro
    // stays powered. With the clock running from the release, clock_sync is already full when
    // active rises, so the start after a release is unchanged.
    logic [1:0] clock_sync;
    logic       loop_go;

    always_ff @(posedge clk_ref or posedge lock_lost)
        if (lock_lost) clock_sync <= 2'b00;
        else           clock_sync <= {clock_sync[0], 1'b1};

    assign loop_go = active && clock_sync[1];

    // CYCLE COUNT AFTER THE LOOP START
    logic [6:0] cycles;

    always_ff @(posedge clk_ref or negedge loop_go)
        if (!loop_go)                  cycles <= '0;
        else if (cycles != ACQ_CYCLES) cycles <= cycles + 7'd1;

    // OUTPUT REGISTERS
    function automatic logic [6:0] thermometer(input logic [2:0] value);
        for (int k = 0; k < 7; k++) thermometer[k] = (value > k);
    endfunction

    logic code_stable, trim_stable;

    assign code_stable = (code_sync == code_held) && (code_held == code_old);
    assign trim_stable = (trim_sync == trim_held) && (trim_held == trim_old);

    always_ff @(posedge clk_ref or negedge loop_go)
        if (!loop_go) begin
            int_rst <= 1'b1;
            acq     <= 1'b1;
        end else begin
            int_rst <= (cycles < BIAS_CYCLES - 1);
            acq     <= (cycles < ACQ_CYCLES - 1);
        end

    always_ff @(posedge clk_ref or negedge active)
        if (!active) begin
            run     <= 1'b0;
            m       <= '0;
            l       <= '0;
            t       <= TRIM_POWER_ON;
        end else begin
            run     <= 1'b1;
            if (code_stable) begin
                m <= thermometer(code_sync[6:4]);
                l <= code_sync[3:0];
            end
            if (trim_stable) t <= trim_sync;
        end

    // LOCK WINDOWS
    // A window counts towards ready only if it started after acq had ended. lock_quiet is read
    // at the edge that ends the window, when the comparators have seen all of it.
    logic [2:0] window_phase;
    logic       window_valid;
    logic [1:0] quiet_windows;

    assign lock_az  = (window_phase == 3'd0);
    assign lock_tap = (window_phase >= 3'd2);

    always_ff @(posedge clk_ref or negedge loop_go)
        if (!loop_go) window_phase <= '0;
        else          window_phase <= window_phase + 3'd1;

    always_ff @(posedge clk_ref or negedge loop_go)
        if (!loop_go) begin
            window_valid  <= 1'b0;
            quiet_windows <= '0;
        end else if (window_phase == WINDOW_CYCLES - 1) begin
            window_valid <= !acq;
            if (!(window_valid && lock_quiet))      quiet_windows <= '0;
            else if (quiet_windows != QUIET_WINDOWS) quiet_windows <= quiet_windows + 2'd1;
        end

    // ready falls with lock_lost at once, since a stopped clock freezes the registers until loop_go
    assign ready = (quiet_windows == QUIET_WINDOWS) && !lock_lost;

endmodule
