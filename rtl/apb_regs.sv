// APB register block: control, overrides and read-back of every code and counter.
module apb_regs #(
    parameter int WIRES = 8
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                psel,
    input  logic                penable,
    input  logic                pwrite,
    input  logic [11:0]         paddr,
    input  logic [31:0]         pwdata,
    output logic [31:0]         prdata,
    output logic                pready,
    output logic                pslverr,

    // STATE READ BACK
    input  logic [3:0]          status,
    input  logic                link_up,
    input  logic [2:0]          slot,
    input  logic                guard,
    input  logic [8:0]          count,
    input  logic [14:0]         zq_codes,        // zqt, zqn, zqp as applied
    input  logic [5:0]          dly_trained,
    input  logic                delay_locked,
    input  logic [WIRES*4-1:0]  rotation,
    input  logic [WIRES-1:0]    aligned,
    input  logic [WIRES*16-1:0] errors,
    input  logic [WIRES*24-1:0] trim_n_trained,
    input  logic [WIRES*24-1:0] trim_p_trained,

    // CONTROL
    output logic                track_enable,
    output logic                prbs_enable,
    output logic                zq_override,
    output logic                trim_override,
    output logic                delay_override,
    output logic [14:0]         zq_forced,
    output logic [5:0]          dly_forced,
    output logic [WIRES*24-1:0] trim_n_forced,
    output logic [WIRES*24-1:0] trim_p_forced,
    output logic                error_clear
);

    // ADDRESS MAP
    localparam logic [11:0] ADDR_ID          = 12'h000;
    localparam logic [11:0] ADDR_STATUS      = 12'h004;
    localparam logic [11:0] ADDR_CONTROL     = 12'h008;
    localparam logic [11:0] ADDR_ZQ          = 12'h00C;
    localparam logic [11:0] ADDR_DELAY       = 12'h010;
    localparam logic [11:0] ADDR_ROTATION    = 12'h014;
    localparam logic [11:0] ADDR_ALIGNED     = 12'h018;
    localparam logic [11:0] ADDR_ERROR_CLEAR = 12'h01C;
    localparam logic [11:0] ADDR_ERRORS      = 12'h040;   // 4 bytes a wire
    localparam logic [11:0] ADDR_TRIM        = 12'h100;   // trim_n then trim_p, 8 bytes a wire
    localparam logic [7:0]  REVISION         = 8'd1;

    logic        write;
    logic        mapped;
    logic        errors_hit;
    logic        trim_hit;
    logic [11:0] errors_offset;
    logic [11:0] trim_offset;
    logic [3:0]  errors_wire;
    logic [3:0]  trim_wire;
    logic [31:0] read_value;
    logic [14:0] zq_read;
    logic [5:0]  dly_read;
    logic [WIRES*24-1:0] trim_n_read;
    logic [WIRES*24-1:0] trim_p_read;

    assign write        = psel && penable && pwrite;
    assign pready       = 1'b1;
    assign zq_read      = zq_codes;
    assign dly_read     = delay_override ? dly_forced : dly_trained;
    assign trim_n_read  = trim_override ? trim_n_forced : trim_n_trained;
    assign trim_p_read  = trim_override ? trim_p_forced : trim_p_trained;

    // Four 6-bit trims of one wire go in one word, a byte each.
    function automatic logic [31:0] trims_word(input logic [23:0] codes);
        trims_word = {2'b00, codes[23:18], 2'b00, codes[17:12], 2'b00, codes[11:6], 2'b00, codes[5:0]};
    endfunction

    function automatic logic [23:0] trims_field(input logic [31:0] word);
        trims_field = {word[29:24], word[21:16], word[13:8], word[5:0]};
    endfunction

    // DECODE
    // Per-wire registers are found by offset, a word a wire for the error
    // counters and two words a wire for the trims.
    assign errors_offset = paddr - ADDR_ERRORS;
    assign trim_offset   = paddr - ADDR_TRIM;
    assign errors_wire   = errors_offset[5:2];
    assign trim_wire     = trim_offset[6:3];
    assign errors_hit    = paddr >= ADDR_ERRORS && errors_offset < 12'(4 * WIRES) && paddr[1:0] == 2'd0;
    assign trim_hit      = paddr >= ADDR_TRIM && trim_offset < 12'(8 * WIRES) && paddr[1:0] == 2'd0;

    always @* begin
        mapped     = 1'b1;
        read_value = 32'd0;
        case (paddr)
            ADDR_ID:          read_value = {16'd0, REVISION, 8'(WIRES)};
            ADDR_STATUS:      read_value = {7'd0, count, 4'd0, guard, slot, 3'd0, link_up, status};
            ADDR_CONTROL:     read_value = {27'd0, delay_override, trim_override, zq_override,
                                            prbs_enable, track_enable};
            ADDR_ZQ:          read_value = {11'd0, zq_read[14:10], 3'd0, zq_read[9:5], 3'd0, zq_read[4:0]};
            ADDR_DELAY:       read_value = {22'd0, delay_locked, 3'd0, dly_read};
            ADDR_ROTATION:    read_value = 32'(rotation);
            ADDR_ALIGNED:     read_value = 32'(aligned);
            ADDR_ERROR_CLEAR: read_value = 32'd0;
            default: begin
                mapped = errors_hit || trim_hit;
                if (errors_hit)
                    read_value = {16'd0, errors[16*errors_wire +: 16]};
                else if (trim_hit)
                    read_value = trims_word(paddr[2] ? trim_p_read[24*trim_wire +: 24]
                                                     : trim_n_read[24*trim_wire +: 24]);
            end
        endcase
    end

    assign pslverr = psel && penable && !mapped;

    // READ DATA
    // Taken in the setup phase, so prdata is a flop output in the access phase.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                   prdata <= 32'd0;
        else if (psel && !penable)    prdata <= (pwrite || !mapped) ? 32'd0 : read_value;
    end

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track_enable   <= 1'b1;
            prbs_enable    <= 1'b0;
            zq_override    <= 1'b0;
            trim_override  <= 1'b0;
            delay_override <= 1'b0;
            zq_forced      <= {5'd16, 5'd16, 5'd16};
            dly_forced     <= 6'd0;
            trim_n_forced  <= {WIRES*4{6'd32}};
            trim_p_forced  <= {WIRES*4{6'd32}};
            error_clear    <= 1'b0;
        end else begin
            error_clear <= write && paddr == ADDR_ERROR_CLEAR;
            if (write) begin
                case (paddr)
                    ADDR_CONTROL: begin
                        track_enable   <= pwdata[0];
                        prbs_enable    <= pwdata[1];
                        zq_override    <= pwdata[2];
                        trim_override  <= pwdata[3];
                        delay_override <= pwdata[4];
                    end
                    ADDR_ZQ:    zq_forced  <= {pwdata[20:16], pwdata[12:8], pwdata[4:0]};
                    ADDR_DELAY: dly_forced <= pwdata[5:0];
                    default: begin
                        if (trim_hit && paddr[2])
                            trim_p_forced[24*trim_wire +: 24] <= trims_field(pwdata);
                        else if (trim_hit)
                            trim_n_forced[24*trim_wire +: 24] <= trims_field(pwdata);
                    end
                endcase
            end
        end
    end

endmodule
