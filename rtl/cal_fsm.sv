// Successive-approximation search of the shaper's bias code against the replica integrator.

`timescale 1ns / 1ps

module cal_fsm #(
    parameter int BITS = 6,
    parameter int START_CYCLES = 7,       // DAC gate bus and replica bias lines come up
    parameter int FULL_SCALE_CYCLES = 6,  // DAC at full scale first, so those lines slew faster
    parameter int IU_START_CYCLES = 2,    // DAC reference pulled up, then left to its 50 nA
    parameter int PRE_LAST_BIT = 3,       // precharge released with this bit's strobe
    parameter int INTEGRATE_CYCLES = 4
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            q,         // replica ended above vth
    output logic [BITS-1:0] code,
    output logic            rep_rst,   // hold the integrator at vr
    output logic            chop,      // replica inputs and output branches swapped
    output logic            cmp_clk,
    output logic            csa_rst,   // preset of the CSA and node A
    output logic            csa_pre,   // precharge of the CSA input
    output logic            iu_start,  // pull-up of the DAC's reference node
    output logic            cal_done
);

    typedef enum logic [1:0] {
        START,
        SETTLE,
        INTEGRATE,
        COMPARE
    } state_t;

    // The trial of bit b follows a code step of 2^b, and the replica's bias lines settle with
    // a time constant of up to about 0.8 us, so each halving of the step takes a cycle less:
    // b + 2 cycles, from 7 before the first trial to 2 before the last.
    localparam int SETTLE_MOST = BITS + 1;
    localparam int INDEX_WIDTH = $clog2(BITS);
    localparam int LONGEST = START_CYCLES > INTEGRATE_CYCLES
                           ? (START_CYCLES > SETTLE_MOST ? START_CYCLES : SETTLE_MOST)
                           : (INTEGRATE_CYCLES > SETTLE_MOST ? INTEGRATE_CYCLES : SETTLE_MOST);
    localparam int COUNT_WIDTH = $clog2(LONGEST);
    localparam logic [INDEX_WIDTH-1:0] TOP_BIT = INDEX_WIDTH'(BITS - 1);
    localparam logic [COUNT_WIDTH-1:0] START_LAST = COUNT_WIDTH'(START_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] FULL_SCALE_LAST = COUNT_WIDTH'(FULL_SCALE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] IU_START_LAST = COUNT_WIDTH'(IU_START_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] INTEGRATE_LAST = COUNT_WIDTH'(INTEGRATE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] CHOP_START = COUNT_WIDTH'(INTEGRATE_CYCLES / 2 - 1);

    state_t state;
    logic [INDEX_WIDTH-1:0] bit_index;
    logic [COUNT_WIDTH-1:0] count;

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= START;
            bit_index <= TOP_BIT;
            count     <= '0;
            code      <= '1;
            rep_rst   <= 1'b1;
            chop      <= 1'b0;
            cmp_clk   <= 1'b0;
            csa_rst   <= 1'b1;
            csa_pre   <= 1'b1;
            iu_start  <= 1'b1;
            cal_done  <= 1'b0;
        end else if (!cal_done) begin
            case (state)
                // The pull-up ends long before the first trial: while it holds iu,
                // the DAC's units carry what the pulled node gives, not 50 nA each.
                // Full scale gives the replica 1.7 times the current of code 32 while its
                // bias lines slew up; code 32 then has eight cycles before its trial.
                START: begin
                    if (count == IU_START_LAST) iu_start <= 1'b0;
                    if (count == FULL_SCALE_LAST) code <= BITS'(1) << (BITS - 1);
                    if (count == START_LAST) begin
                        state <= SETTLE;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // The integrator is reset within the first of these cycles.
                SETTLE: begin
                    if (count == COUNT_WIDTH'(bit_index) + 1'b1) begin
                        state   <= INTEGRATE;
                        count   <= '0;
                        rep_rst <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                INTEGRATE: begin
                    if (count == CHOP_START) chop <= 1'b1;
                    if (count == INTEGRATE_LAST) begin
                        state   <= COMPARE;
                        cmp_clk <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // The CSA's filtered bias lines take about 20 us to charge, so the
                // precharge holds its input through the first trials. The preset alone
                // then has the last three bits, about 12 us, to bring X to the reset's
                // rest level before the channel is released.
                // Chop falls with rep_rst, one cycle after the strobe, so that the
                // charge of its switches never reaches out while the comparator decides.
                COMPARE: begin
                    cmp_clk <= 1'b0;
                    rep_rst <= 1'b1;
                    chop    <= 1'b0;
                    if (q) code[bit_index] <= 1'b0;
                    if (bit_index == INDEX_WIDTH'(PRE_LAST_BIT)) csa_pre <= 1'b0;
                    if (bit_index == 0) begin
                        csa_rst  <= 1'b0;
                        cal_done <= 1'b1;
                    end else begin
                        code[bit_index-1] <= 1'b1;
                        bit_index <= bit_index - 1'b1;
                        state     <= SETTLE;
                        count     <= '0;
                    end
                end

                default: state <= START;
            endcase
        end
    end

endmodule
