// Control registers

`timescale 1ns / 1ps

module ctrl_registers (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [3:0]      addr,
    input  logic [7:0]      wdata,
    input  logic            we,
    input  logic            re,
    output logic [7:0]      rdata,
    input  logic [7:0]      status,
    input  logic [7:0]      code_status,
    input  logic [7:0]      count_status,
    output logic [3:0]      p,
    output logic            restart,
    output logic            clear_flags,
    output logic [2:0][7:0] f0,
    output logic [2:0][7:0] gain0,
    output logic [2:0][7:0] slope,
    output logic [7:0]      span_up,
    output logic [7:0]      span_down,
    output logic [7:0]      reserve
);

    // Set reset values from the typical table (encodings in doc/logic.md)
    // The table is boltmodepll.fit.fitted_table of the typical fit in build/model/run_typ
    // (signoff sim build/model/model.toml model --corner typ, schematic), which the model bench
    // prints as its table lines. Slopes are two's complement. The search alone uses the table;
    // the trim takes its gain from mode_math's own line.
    localparam logic [3:0] P_RESET = 4'd14;
    localparam logic [7:0] F0_MODE0 = 8'd71;
    localparam logic [7:0] F0_MODE1 = 8'd88;
    localparam logic [7:0] F0_MODE2 = 8'd120;
    localparam logic [7:0] GAIN0_MODE0 = 8'd117;
    localparam logic [7:0] GAIN0_MODE1 = 8'd121;
    localparam logic [7:0] GAIN0_MODE2 = 8'd171;
    localparam logic [7:0] SLOPE_MODE0 = -8'sd67;
    localparam logic [7:0] SLOPE_MODE1 = -8'sd66;
    localparam logic [7:0] SLOPE_MODE2 = -8'sd10;
    localparam logic [7:0] SPAN_UP_RESET = 8'd174;
    localparam logic [7:0] SPAN_DOWN_RESET = 8'd151;
    localparam logic [7:0] RESERVE_RESET = 8'd54;

    localparam logic [3:0] ADDRESS_P = 4'h0;
    localparam logic [3:0] ADDRESS_CONTROL = 4'h1;
    localparam logic [3:0] ADDRESS_CODE = 4'h2;
    localparam logic [3:0] ADDRESS_COUNT = 4'h3;
    localparam logic [3:0] ADDRESS_F0 = 4'h4;
    localparam logic [3:0] ADDRESS_GAIN0 = 4'h7;
    localparam logic [3:0] ADDRESS_SLOPE = 4'hA;
    localparam logic [3:0] ADDRESS_SPAN_UP = 4'hD;
    localparam logic [3:0] ADDRESS_SPAN_DOWN = 4'hE;
    localparam logic [3:0] ADDRESS_RESERVE = 4'hF;

    // Write registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p <= P_RESET;
            f0 <= {F0_MODE2, F0_MODE1, F0_MODE0};
            gain0 <= {GAIN0_MODE2, GAIN0_MODE1, GAIN0_MODE0};
            slope <= {SLOPE_MODE2, SLOPE_MODE1, SLOPE_MODE0};
            span_up <= SPAN_UP_RESET;
            span_down <= SPAN_DOWN_RESET;
            reserve <= RESERVE_RESET;
            restart <= 1'b0;
            clear_flags <= 1'b0;
        end else begin
            restart <= 1'b0;
            clear_flags <= 1'b0;
            if (we) begin
                for (int m = 0; m < 3; m++) begin
                    if (addr == ADDRESS_F0 + 4'(m)) f0[m] <= wdata;
                    if (addr == ADDRESS_GAIN0 + 4'(m)) gain0[m] <= wdata;
                    if (addr == ADDRESS_SLOPE + 4'(m)) slope[m] <= wdata;
                end
                case (addr)
                    ADDRESS_P: begin
                        p <= wdata[3:0];
                        restart <= 1'b1;
                    end
                    ADDRESS_CONTROL: begin
                        restart <= wdata[0];
                        clear_flags <= wdata[1];
                    end
                    ADDRESS_SPAN_UP: span_up <= wdata;
                    ADDRESS_SPAN_DOWN: span_down <= wdata;
                    ADDRESS_RESERVE: reserve <= wdata;
                    default: ;
                endcase
            end
        end
    end

    // Read registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else if (re) begin
            case (addr)
                ADDRESS_P: rdata <= {4'd0, p};
                ADDRESS_CONTROL: rdata <= status;
                ADDRESS_CODE: rdata <= code_status;
                ADDRESS_COUNT: rdata <= count_status;
                4'h4, 4'h5, 4'h6: rdata <= f0[addr - ADDRESS_F0];
                4'h7, 4'h8, 4'h9: rdata <= gain0[addr - ADDRESS_GAIN0];
                4'hA, 4'hB, 4'hC: rdata <= slope[addr - ADDRESS_SLOPE];
                ADDRESS_SPAN_UP: rdata <= span_up;
                ADDRESS_SPAN_DOWN: rdata <= span_down;
                default: rdata <= reserve;
            endcase
        end
    end

endmodule
