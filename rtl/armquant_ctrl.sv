// Armquant controller: code and reset synchronisation, tap, latch, range and
// segment tables, and the offset calibration of the active latch.
// Everything runs on CLK falling edges, so each core-facing output changes at
// the start of a charge window and has 250 ns to settle before the next
// evaluation. A new code starts seven cycles of tap settling, in which the
// clock echo must be seen in every cycle, then the six trim bits are decided
// once each from the MSB down with the inputs shorted and the lower half-LSB
// element in. Majorities of seven at the final code and at the code above it
// then move the trim by one LSB where both point, and regulation starts.

`timescale 1ns / 1ps

module armquant_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] code,
    input  logic       dec,
    input  logic       echo,
    output logic [3:0] tap,
    output logic [5:0] trim,
    output logic [1:0] rng,
    output logic [4:0] seg,
    output logic       cal,
    output logic       hlu,
    output logic       hld,
    output logic       seln,
    output logic       selp,
    output logic       reg_en
);

    // The settling count covers the four cycles of echo that calibration
    // needs before its first decision.
    localparam int SettleCycles = 7;
    localparam int Votes = 7;

    typedef enum logic [2:0] {
        Off,
        Settle,
        Search,
        Reach,
        Confirm,
        Regulate
    } state_t;

    // Trim range for each code
    function automatic logic [1:0] range_of(input logic [3:0] c);
        case (c)
            4'd1, 4'd14:                    range_of = 2'd0;
            4'd2:                           range_of = 2'd1;
            4'd3, 4'd4, 4'd5, 4'd6, 4'd7:   range_of = 2'd2;
            4'd8, 4'd9, 4'd10:              range_of = 2'd3;
            4'd11:                          range_of = 2'd2;
            4'd12, 4'd13:                   range_of = 2'd1;
            default:                        range_of = 2'd0;
        endcase
    endfunction

    // Coarse trim range, taken when the offset lies beyond the fine one
    function automatic logic [1:0] coarse_of(input logic [3:0] c);
        case (c)
            4'd1:                           coarse_of = 2'd1;
            4'd2, 4'd13, 4'd14:             coarse_of = 2'd2;
            default:                        coarse_of = 2'd3;
        endcase
    endfunction

    // Switch segments for each code
    function automatic logic [4:0] segments_of(input logic [3:0] c);
        case (c)
            4'd1:    segments_of = 5'd12;
            4'd2:    segments_of = 5'd12;
            4'd3:    segments_of = 5'd12;
            4'd4:    segments_of = 5'd13;
            4'd5:    segments_of = 5'd13;
            4'd6:    segments_of = 5'd13;
            4'd7:    segments_of = 5'd13;
            4'd8:    segments_of = 5'd14;
            4'd9:    segments_of = 5'd14;
            4'd10:   segments_of = 5'd15;
            4'd11:   segments_of = 5'd16;
            4'd12:   segments_of = 5'd18;
            4'd13:   segments_of = 5'd21;
            4'd14:   segments_of = 5'd26;
            default: segments_of = 5'd0;
        endcase
    endfunction

    // Reset synchroniser
    logic rst_meta, rst_sync;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta <= 1'b0;
            rst_sync <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_sync <= rst_meta;
        end
    end

    // Code samples
    logic [3:0] code_first, code_second, code_taken;
    logic       code_valid;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_first  <= 4'd0;
            code_second <= 4'd0;
        end else begin
            code_first  <= code;
            code_second <= code_first;
        end
    end

    wire code_stable = code_first == code_second;
    wire code_new = rst_sync && code_stable && (!code_valid || code_second != code_taken);
    wire code_on = code_taken != 4'd0 && code_taken != 4'd15;

    // The echo is a clock of its own, so a toggle flop in its domain shows
    // each edge, and the CLK domain compares the synchronised toggle with its
    // previous value once a cycle.
    logic echo_toggle;

    always_ff @(posedge echo or negedge rst_n) begin
        if (!rst_n) echo_toggle <= 1'b0;
        else echo_toggle <= !echo_toggle;
    end

    logic echo_meta, echo_sync, echo_last;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            echo_meta <= 1'b0;
            echo_sync <= 1'b0;
            echo_last <= 1'b0;
        end else begin
            echo_meta <= echo_toggle;
            echo_sync <= echo_meta;
            echo_last <= echo_sync;
        end
    end

    wire echo_seen = echo_sync != echo_last;

    // Decision sample; the vote counter reads it one edge later
    logic dec_sample;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) dec_sample <= 1'b0;
        else dec_sample <= dec;
    end

    // Calibration
    state_t     state;
    logic [3:0] count;
    logic [2:0] bit_index;
    logic [3:0] vote_count;
    logic [3:0] high_votes;
    logic       msb;
    logic       upper;
    logic       final_over;
    logic [5:0] final_code;

    // A decision below the trip point means that the trip point sits above
    // the tap, so the bit under trial is cleared.
    wire [5:0]  trim_decided = dec_sample ? trim & ~(6'd1 << bit_index) : trim;

    // At the end code a trip point still on the MSB's side lies beyond reach
    wire        beyond = msb ? !dec_sample : dec_sample;

    // Majority of the votes at the code under trial, the last one included
    wire        over = high_votes + 4'(dec_sample) > 4'(Votes / 2);

    // One LSB down where both codes trip above the tap, one up where neither does
    function automatic logic [5:0] corrected(input logic [5:0] code_at, input logic over_at,
                                             input logic over_above);
        if (over_at && over_above && code_at != 6'd0) corrected = code_at - 6'd1;
        else if (!over_at && !over_above && code_at != 6'd63) corrected = code_at + 6'd1;
        else corrected = code_at;
    endfunction

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= Off;
            code_taken <= 4'd0;
            code_valid <= 1'b0;
            count      <= 4'd0;
            bit_index  <= 3'd0;
            vote_count <= 4'd0;
            high_votes <= 4'd0;
            msb        <= 1'b0;
            upper      <= 1'b0;
            final_over <= 1'b0;
            final_code <= 6'd0;
            tap        <= 4'd0;
            trim       <= 6'd0;
            rng        <= 2'd0;
            seg        <= 5'd0;
            cal        <= 1'b0;
            hlu        <= 1'b0;
            hld        <= 1'b0;
            seln       <= 1'b0;
            selp       <= 1'b0;
            reg_en     <= 1'b0;
        end else if (!rst_sync) begin
            state <= Off;
        end else if (code_new) begin
            // A new code restarts calibration, with the MSB under trial from
            // the start so that the first decision needs no discarded one.
            code_taken <= code_second;
            code_valid <= 1'b1;
            tap        <= code_second;
            rng        <= range_of(code_second);
            seg        <= segments_of(code_second);
            seln       <= code_second >= 4'd8 && code_second <= 4'd14;
            selp       <= code_second >= 4'd1 && code_second <= 4'd7;
            hlu        <= 1'b0;
            reg_en     <= 1'b0;
            count      <= 4'd0;
            if (code_second == 4'd0 || code_second == 4'd15) begin
                trim  <= 6'd0;
                cal   <= 1'b0;
                hld   <= 1'b0;
                state <= Off;
            end else begin
                trim  <= 6'b100000;
                cal   <= 1'b1;
                hld   <= 1'b1;
                state <= Settle;
            end
        end else if (!code_on) begin
            state  <= Off;
            reg_en <= 1'b0;
            cal    <= 1'b0;
            hld    <= 1'b0;
        end else if (!echo_seen || state == Off) begin
            // A lost clock path stops regulation; calibration restarts once
            // the echo has been seen for the whole settling count. A valid
            // code left in Off (after reset release) starts the same way.
            state  <= Settle;
            count  <= 4'd0;
            rng    <= range_of(code_taken);
            trim   <= 6'b100000;
            cal    <= 1'b1;
            hld    <= 1'b1;
            reg_en <= 1'b0;
        end else begin
            case (state)
                Settle: begin
                    if (count == 4'(SettleCycles - 1)) begin
                        count      <= 4'd0;
                        bit_index  <= 3'd5;
                        vote_count <= 4'd1;
                        state      <= Search;
                    end else count <= count + 4'd1;
                end

                Search: begin
                    // The first sample after a trim change was decided with
                    // the old trim and is dropped.
                    if (vote_count == 4'd0) vote_count <= 4'd1;
                    else begin
                        vote_count <= 4'd0;
                        if (bit_index == 3'd0) begin
                            trim       <= trim_decided;
                            final_code <= trim_decided;
                            upper      <= 1'b0;
                            high_votes <= 4'd0;
                            state      <= Confirm;
                        end else if (bit_index == 3'd5 && coarse_of(code_taken) != rng) begin
                            msb   <= trim_decided[5];
                            trim  <= trim_decided[5] ? 6'b111111 : 6'b000000;
                            state <= Reach;
                        end else begin
                            trim      <= trim_decided | (6'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                Reach: begin
                    // Near the fine range's reach either range trims the
                    // offset, so one decision is enough.
                    if (vote_count == 4'd0) vote_count <= 4'd1;
                    else begin
                        vote_count <= 4'd0;
                        if (beyond) rng <= coarse_of(code_taken);
                        trim      <= {msb, 5'b10000};
                        bit_index <= 3'd4;
                        state     <= Search;
                    end
                end

                Confirm: begin
                    // Seven votes at the final code, then seven at the code
                    // above it. At code 63 there is no code above, so its
                    // votes count as tripping above the tap.
                    if (vote_count == 4'd0) vote_count <= 4'd1;
                    else if (vote_count < 4'(Votes)) begin
                        vote_count <= vote_count + 4'd1;
                        high_votes <= high_votes + 4'(dec_sample);
                    end else begin
                        vote_count <= 4'd0;
                        high_votes <= 4'd0;
                        if (!upper) begin
                            final_over <= over;
                            upper      <= 1'b1;
                            if (final_code != 6'd63) trim <= final_code + 6'd1;
                        end else begin
                            trim   <= corrected(final_code, final_over, over || final_code == 6'd63);
                            cal    <= 1'b0;
                            hld    <= 1'b0;
                            reg_en <= 1'b1;
                            state  <= Regulate;
                        end
                    end
                end

                Regulate: reg_en <= 1'b1;

                default: state <= Off;
            endcase
        end
    end

endmodule
