// Phase sequencer and trim search of the satcol column readout.

module satcol_ctrl #(
    parameter int EXPOSURE = 10000            // ticks from zero release to the end of RD1, at least 23
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       zero,
    output logic       rs,
    output logic       pre,
    output logic       rd1,
    output logic       rd2,
    output logic       top,
    output logic       share,
    output logic       rst,
    output logic       pol,
    output logic       strobe,
    output logic [4:0] trim,                  // kept code after done, trial code in the search
    output logic [4:0] dac,                   // trim DAC drive
    output logic       done
);

    // READ CYCLE POSITIONS
    localparam int LINE_TICKS    = EXPOSURE + 19;
    localparam int POSITION_BITS = $clog2(LINE_TICKS);
    localparam int POS_SHARE_OFF = 0;
    localparam int POS_RST_ON    = 1;
    localparam int POS_PRE_ON    = 2;
    localparam int POS_TOP_ON    = 3;
    localparam int POS_PRE_OFF   = 4;
    localparam int POS_RD1_ON    = 5;
    localparam int POS_RD1_OFF   = 17;
    localparam int POS_ZERO_ON   = 18;
    localparam int POS_RD2_ON    = 19;
    localparam int POS_RD2_OFF   = 30;
    localparam int POS_TOP_OFF   = 31;
    localparam int POS_RST_OFF   = 32;
    localparam int POS_SHARE_ON  = 33;
    localparam int POS_RS_OFF    = 34;
    localparam int POS_RS_ON     = 35;
    localparam int POS_ZERO_OFF  = 36;

    // CALIBRATION TICKS
    // The tick counter holds the number of the rising edge since rst_n was first sampled high,
    // so it starts at 2 behind the reset synchronizer.
    localparam int TICK_FIRST     = 2;
    // The dark read waits SETTLE ticks after reset release, because V_CMI, V_OCM and the
    // switched-capacitor CMFB come up together, and an output common mode still moving drags
    // V_CMI through C_F between the two sampling edges (about 20 mV of false offset at tt).
    localparam int SETTLE         = 60;
    localparam int TICK_RS        = SETTLE;
    // The first precharge brings both plates from power-up to the dark level well before the read,
    // because the level source's gate recovers from its enable edges over about 2 us, and the read's
    // own precharge must find it as a line does, after a long idle stretch.
    localparam int TICK_LEVEL_ON  = 21;
    localparam int TICK_LEVEL_OFF = 29;
    // The dark read then runs a line's phases from its precharge on, at READ_ORIGIN plus the
    // position, so V_CMI has settled exactly as far at both sampling edges as in a line.
    localparam int READ_ORIGIN    = SETTLE + 8;
    localparam int TICK_SHARE     = READ_ORIGIN + POS_SHARE_ON;
    localparam int TICK_SEARCH    = TICK_SHARE + 8;
    localparam int BIT_TICKS      = 8;
    localparam int POL_TICKS      = 5 * BIT_TICKS;
    localparam int TICK_KEEP      = TICK_SEARCH + 2 * POL_TICKS;
    localparam int TICK_DONE      = TICK_KEEP + 7;

    if (EXPOSURE < 23) begin : g_exposure_check
        $error("EXPOSURE must be at least 23 ticks to leave a valid output window");
    end

    // RESET SYNCHRONIZER
    // Assertion is asynchronous, release waits two edges to avoid a metastable start.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // STATE
    logic        calibrating;
    logic [7:0]  tick;                        // up to TICK_DONE, 196
    logic [POSITION_BITS-1:0] position;       // read cycle position
    logic [4:0]  code;                        // bits kept so far in this polarity
    logic [4:0]  code_straight;               // result of polarity 0

    // search decode
    // Search slot n (0 to 9) covers ticks TICK_SEARCH + 8n to + 8n + 7, so its trial code goes out at
    // offset 0, the strobe rises at offset 7 and the decision is taken at offset 0 of slot n + 1.
    logic [7:0] search_tick;
    logic [3:0] slot;
    logic [2:0] slot_tick;
    logic [3:0] decided_slot;
    logic       decide;
    logic [2:0] decided_bit;
    logic [4:0] decided;

    assign search_tick  = tick - 8'(TICK_SEARCH);
    assign slot         = search_tick[6:3];
    assign slot_tick    = search_tick[2:0];
    assign decide       = (tick > TICK_SEARCH) && (tick <= TICK_KEEP) && (slot_tick == 3'd0);
    assign decided_slot = slot - 4'd1;
    assign decided_bit  = (decided_slot >= 4'd5) ? 3'(decided_slot - 4'd5) : decided_slot[2:0];
    assign decided      = code | ((cmp ^ pol) ? (5'd16 >> decided_bit) : 5'd0);

    logic [4:0] kept;
    assign kept = 5'(({1'b0, code_straight} + {1'b0, decided} + 6'd1) >> 1);

    // NEXT TRIAL CODE
    // The kept code goes out on the last decision, code 16 ends the straight pass.
    logic [4:0] next_code;

    always_comb begin
        if (tick == TICK_KEEP)          next_code = kept;
        else if (decided_bit == 3'd4)   next_code = 5'd16;
        else                            next_code = decided | (5'd8 >> decided_bit);
    end

    // CLOCK GATES
    // Each register group gets only the edges on which it can change, because every register
    // takes about 0.04 pJ from each clock cycle and the logic has 5 uA of the supply budget.
    // Every group still tests its own enable, so a gate held open changes no state.
    logic dark_read;
    logic calibration_clk, search_clk, phase_clk, position_clk;

    assign dark_read = (tick >= TICK_LEVEL_ON) && (tick <= TICK_SHARE);

    OPENROAD_CLKGATE calibration_gate (.CK(clk), .E(calibrating), .GCK(calibration_clk));
    OPENROAD_CLKGATE search_gate (.CK(clk), .E(calibrating && decide), .GCK(search_clk));
    OPENROAD_CLKGATE phase_gate (
        .CK  (clk),
        .E   (calibrating ? (dark_read || decide) : (position <= POSITION_BITS'(POS_ZERO_OFF))),
        .GCK (phase_clk)
    );
    OPENROAD_CLKGATE position_gate (.CK(clk), .E(!calibrating || tick == TICK_DONE), .GCK(position_clk));

    // SEQUENCE
    always_ff @(posedge calibration_clk or negedge reset_n) begin
        if (!reset_n) begin
            calibrating <= 1'b1;
            tick        <= 8'(TICK_FIRST);
            pol         <= 1'b0;
            strobe      <= 1'b0;
            done        <= 1'b0;
        end else if (calibrating) begin
            tick <= tick + 8'd1;

            // strobe and decision
            // The comparator's latch holds cmp after the strobe falls, so the decision and the next
            // trial code share the edge that ends the strobe.
            if (tick >= TICK_SEARCH && tick < TICK_KEEP && slot_tick == 3'd7) begin
                strobe <= 1'b1;
            end
            if (decide) begin
                strobe <= 1'b0;
            end

            if (tick == TICK_SEARCH + POL_TICKS + 1) begin
                pol <= 1'b1;
            end

            if (tick == TICK_DONE) begin
                done        <= 1'b1;
                calibrating <= 1'b0;
            end
        end
    end

    // SEARCH
    always_ff @(posedge search_clk or negedge reset_n) begin
        if (!reset_n) begin
            code          <= '0;
            code_straight <= '0;
            trim          <= 5'd16;
        end else if (calibrating && decide) begin
            trim <= next_code;
            if (tick != TICK_KEEP && decided_bit == 3'd4) begin
                code_straight <= decided;
                code          <= '0;
            end else begin
                code <= decided;
            end
        end
    end

    // PHASES
    always_ff @(posedge phase_clk or negedge reset_n) begin
        if (!reset_n) begin
            zero  <= 1'b1;
            rs    <= 1'b0;
            pre   <= 1'b0;
            rd1   <= 1'b0;
            rd2   <= 1'b0;
            top   <= 1'b1;
            share <= 1'b0;
            rst   <= 1'b1;
            dac   <= 5'd16;
        end else if (calibrating) begin

            // dark read with zero held
            // A long first precharge brings both bottom plates from their power-up state to the
            // dark level. The read's own precharge then follows, so every sampling edge kicks V_CMI
            // no harder than in a line.
            case (tick)
                8'(TICK_RS):                      rs    <= 1'b1;
                8'(TICK_LEVEL_ON):                pre   <= 1'b1;
                8'(TICK_LEVEL_OFF):               pre   <= 1'b0;
                8'(READ_ORIGIN + POS_PRE_ON):     pre   <= 1'b1;
                8'(READ_ORIGIN + POS_PRE_OFF):    pre   <= 1'b0;
                8'(READ_ORIGIN + POS_RD1_ON):     rd1   <= 1'b1;
                8'(READ_ORIGIN + POS_RD1_OFF):    rd1   <= 1'b0;
                8'(READ_ORIGIN + POS_RD2_ON):     rd2   <= 1'b1;
                8'(READ_ORIGIN + POS_RD2_OFF):    rd2   <= 1'b0;
                8'(READ_ORIGIN + POS_TOP_OFF):    top   <= 1'b0;
                8'(READ_ORIGIN + POS_RST_OFF):    rst   <= 1'b0;
                8'(TICK_SHARE):                   share <= 1'b1;
                default: ;
            endcase

            if (decide) begin
                dac <= next_code;
            end
        end else begin

            // read cycle
            // The DAC sits at code 16 while the short carries the OTA's output current, as it does in
            // the calibration read, so every read stores the same residue on C_F as calibration did.
            // The kept code returns once top has opened, when the charge on the inputs is fixed.
            case (position)
                POSITION_BITS'(POS_SHARE_OFF): share <= 1'b0;
                POSITION_BITS'(POS_RST_ON):    begin
                    rst <= 1'b1;
                    dac <= 5'd16;
                end
                POSITION_BITS'(POS_PRE_ON):    pre   <= 1'b1;
                POSITION_BITS'(POS_TOP_ON):    top   <= 1'b1;
                POSITION_BITS'(POS_PRE_OFF):   pre   <= 1'b0;
                POSITION_BITS'(POS_RD1_ON):    rd1   <= 1'b1;
                POSITION_BITS'(POS_RD1_OFF):   rd1   <= 1'b0;
                POSITION_BITS'(POS_ZERO_ON):   zero  <= 1'b1;
                POSITION_BITS'(POS_RD2_ON):    rd2   <= 1'b1;
                POSITION_BITS'(POS_RD2_OFF):   rd2   <= 1'b0;
                POSITION_BITS'(POS_TOP_OFF):   top   <= 1'b0;
                POSITION_BITS'(POS_RST_OFF):   begin
                    rst <= 1'b0;
                    dac <= trim;
                end
                POSITION_BITS'(POS_SHARE_ON):  share <= 1'b1;
                POSITION_BITS'(POS_RS_OFF):    rs    <= 1'b0;
                POSITION_BITS'(POS_RS_ON):     rs    <= 1'b1;
                POSITION_BITS'(POS_ZERO_OFF):  zero  <= 1'b0;
                default: ;
            endcase
        end
    end

    // READ CYCLE POSITION
    always_ff @(posedge position_clk or negedge reset_n) begin
        if (!reset_n) begin
            position <= '0;
        end else if (calibrating) begin
            if (tick == TICK_DONE) begin
                position <= POSITION_BITS'(POS_ZERO_OFF);
            end
        end else begin
            position <= (position == POSITION_BITS'(LINE_TICKS - 1)) ? '0 : position + 1'b1;
        end
    end

endmodule

`ifndef SYNTHESIS
// CLOCK GATE
// Synthesis takes the flow's own OPENROAD_CLKGATE, which it maps to the kit's latch clock gate.
module OPENROAD_CLKGATE (
    input  logic CK,
    input  logic E,
    output logic GCK
);

    logic enable;

    always_latch begin
        if (!CK) enable = E;
    end
    assign GCK = CK & enable;

endmodule
`endif
