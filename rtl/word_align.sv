// Word alignment and character compare

module word_align (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [255:0] burst,
    input  logic         valid,
    input  logic [23:0]  rotation,
    input  logic [31:0]  character,
    input  logic         run,
    output logic         sweep_start,
    output logic [7:0]   sweep_last,
    output logic         track,
    input  logic         point_done,
    input  logic         sweep_end,
    input  logic [7:0]   seen,
    input  logic [55:0]  first,
    output logic         rot_wr,
    output logic [23:0]  rot_new,
    output logic         done,
    output logic         fail,
    output logic [3:0]   cause,
    output logic [7:0]   fail_mask,
    output logic [255:0] aligned,
    output logic [7:0]   match,
    output logic [7:0]   mid_match
);

    localparam logic [3:0] CAUSE_ALIGN_NONE    = 4'd4;
    localparam logic [3:0] CAUSE_ALIGN_FRAMING = 4'd5;

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SWEEP  = 2'd1;
    localparam logic [1:0] FINISH = 2'd2;
    localparam logic [1:0] HOLD   = 2'd3;

    logic [1:0]  state;
    logic [31:0] reference;
    logic [7:0]  framing;

    // Rotate right, the last stage giving zero outside the valid cycle, so
    // that the burst registers need no reset
    function automatic logic [31:0] rotate_right(input logic [31:0] word, input logic [2:0] amount,
                                                 input logic shown);
        logic [31:0] result;
        result = word;
        if (amount[0]) result = {result[0],   result[31:1]};
        if (amount[1]) result = {result[1:0], result[31:2]};
        return ({32{shown && amount[2]}} & {result[3:0], result[31:4]})
             | ({32{shown && !amount[2]}} & result);
    endfunction

    // Rotate each DQ and compare it with the reference
    for (genvar dq = 0; dq < 8; dq++) begin : g_dq
        logic [31:0] differ;

        assign aligned[32*dq +: 32] = rotate_right(burst[32*dq +: 32], rotation[3*dq +: 3], valid);
        assign differ        = aligned[32*dq +: 32] ^ reference;
        assign mid_match[dq] = ~|differ[23:8];
        assign match[dq]     = mid_match[dq] && ~|differ[7:0] && ~|differ[31:24];

        assign framing[dq] = seen[dq] && first[7*dq + 3 +: 4] != 4'd0;
        assign rot_new[3*dq +: 3] = (seen[dq] && !framing[dq]) ? first[7*dq +: 3] : 3'd0;
    end

    // Sweep the rotation of the reference, one trial a rotation, on the
    // middle 16 bits, which every rotation of up to 8 bits either way keeps
    assign sweep_start = run && state == IDLE;
    assign sweep_last  = run ? 8'd31 : 8'd0;
    assign track       = run;

    assign done      = state == FINISH;
    assign rot_wr    = done;
    assign fail      = done && (|(~seen) || |framing);
    assign cause     = !fail ? 4'd0 : |(~seen) ? CAUSE_ALIGN_NONE : CAUSE_ALIGN_FRAMING;
    assign fail_mask = !fail ? 8'd0 : |(~seen) ? ~seen : framing;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            state <= IDLE;
        else if (!run)
            state <= IDLE;
        else
            case (state)
                IDLE:    state <= SWEEP;
                SWEEP:   if (sweep_end) state <= FINISH;
                default: state <= HOLD;
            endcase

    // The burst is compared with the character, or with its rotations while
    // the search runs. It needs no reset, since it is loaded before use.
    always_ff @(posedge clk)
        if (!run || state == FINISH)
            reference <= character;
        else if (point_done)
            reference <= {reference[30:0], reference[31]};

endmodule
