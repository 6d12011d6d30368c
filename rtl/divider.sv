// Program and swallow counters of the integer-N loop, M = 4 N + A.
// Each clk cycle is one prescaler cycle; mc is high for the first A of the N
// cycles of an output period, so the prescaler divides by 5 there and by 4
// elsewhere. Reset is asserted at once and released through two flops on clk;
// run rises on the third clk edge after release and the first fb on the fourth.
module divider (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] m,
    output logic       run,
    output logic       fb,
    output logic       mc
);
    localparam logic [5:0] M_MIN = 6'd36;
    localparam logic [5:0] M_MAX = 6'd40;

    logic [1:0] sync;
    logic       started;
    logic [3:0] count;
    logic [3:0] n_cur;
    logic [1:0] a_cur;

    // modulus taken at the next reload
    logic [5:0] m_clamped;
    logic [3:0] n_next;
    logic [1:0] a_next;
    logic       reload;
    logic [3:0] count_next;

    always_comb begin
        if (m < M_MIN)
            m_clamped = M_MIN;
        else if (m > M_MAX)
            m_clamped = M_MAX;
        else
            m_clamped = m;
        n_next = m_clamped[5:2];
        a_next = m_clamped[1:0];
        reload = !started || (count == n_cur - 4'd1);
        count_next = reload ? 4'd0 : count + 4'd1;
    end

    // reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            run <= 1'b0;
        else if (sync[1])
            run <= 1'b1;
    end

    // program and swallow count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started <= 1'b0;
            count   <= 4'd0;
            n_cur   <= 4'd10;
            a_cur   <= 2'd0;
            fb      <= 1'b0;
            mc      <= 1'b0;
        end else if (run) begin
            started <= 1'b1;
            count   <= count_next;
            fb      <= reload;
            if (reload) begin
                n_cur <= n_next;
                a_cur <= a_next;
                mc    <= a_next != 2'd0;
            end else begin
                mc    <= count_next < {2'b00, a_cur};
            end
        end
    end
endmodule
