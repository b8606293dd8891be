// ============================================================================
// dt_model.sv          Real-number model of the macro around dt_logic
// ============================================================================

module dt_model #(
    parameter real CLOCK_PERIOD = 8.138e-9    // s
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [15:0] WORD,
    input  logic        DEM,
    input  logic        BYPASS,
    input  logic [4:0]  BYPASS_CODE,
    output logic [30:0] THERM,
    output real         VX,
    output real         VO
);

    localparam int CELLS = 31;
    localparam int COUNT = CELLS + 10;

    // ------------------------------------------------------------------------
    // Parameters, loaded at time zero
    // ------------------------------------------------------------------------

    real cell_current [0:CELLS-1];
    real rp, rn;
    real gm1, gm2, gm3, gm4, gx, go;
    real c1, c2;

    function automatic string parameter_name(input int index);
        if (index < CELLS)
            return $sformatf("i%0d", index);
        case (index)
            31:      return "rp";
            32:      return "rn";
            33:      return "gm1";
            34:      return "gm2";
            35:      return "gm3";
            36:      return "gm4";
            37:      return "gx";
            38:      return "go";
            39:      return "c1";
            40:      return "c2";
            default: return "";
        endcase
    endfunction

    function automatic int parameter_index(input string name);
        for (int index = 0; index < COUNT; index++)
            if (name == parameter_name(index))
                return index;
        return -1;
    endfunction

    function automatic bit is_blank(input byte c);
        return c == 8'h20 || c == 8'h09 || c == 8'h0A || c == 8'h0D;
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= 8'h30 && c <= 8'h39;
    endfunction

    // Tokens of a line ahead of any comment: their count and the first two.
    // A task, because Icarus allows no output arguments on a function.
    task automatic split(input string line, output int count, output string first,
                         output string second);
        int length;
        int start;
        bit blank;

        first  = "";
        second = "";
        length = line.len();
        for (int i = 0; i < line.len(); i++)
            if (line[i] == 8'h23 && i < length)
                length = i;

        start = -1;
        count = 0;
        for (int i = 0; i <= length; i++) begin
            blank = (i == length) ? 1'b1 : is_blank(line[i]);
            if (!blank && start < 0) begin
                start = i;
            end else if (blank && start >= 0) begin
                count++;
                if (count == 1)
                    first = line.substr(start, i - 1);
                else if (count == 2)
                    second = line.substr(start, i - 1);
                start = -1;
            end
        end
    endtask

    // Decimal number with optional sign, fraction and exponent, nothing else.
    // atoreal stops quietly at the first bad character, so the whole token is
    // checked here first.
    function automatic bit is_number(input string text);
        int i;
        int digits;

        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == 8'h2B || text[i] == 8'h2D))
            i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == 8'h2E) begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;

        if (i < text.len() && (text[i] == 8'h45 || text[i] == 8'h65)) begin
            i++;
            if (i < text.len() && (text[i] == 8'h2B || text[i] == 8'h2D))
                i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return i == text.len();
    endfunction

    initial begin : load
        string path;
        string line;
        string name;
        string text;
        int    file;
        int    line_number;
        int    tokens;
        int    index;
        real   value;
        real   values [0:COUNT-1];
        bit    seen   [0:COUNT-1];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "dt_model: no parameter file, give +params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dt_model: cannot open parameter file %s", path);

        for (int i = 0; i < COUNT; i++) begin
            values[i] = 0.0;
            seen[i]   = 1'b0;
        end

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            split(line, tokens, name, text);
            if (tokens == 0)
                continue;
            if (tokens != 2)
                $fatal(1, "dt_model: %s line %0d: expected 'name value', found %0d fields",
                       path, line_number, tokens);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "dt_model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "dt_model: %s line %0d: %s given twice", path, line_number, name);
            if (!is_number(text))
                $fatal(1, "dt_model: %s line %0d: %s value '%s' is no number",
                       path, line_number, name, text);
            value = text.atoreal();
            if (value != value || value - value != 0.0)
                $fatal(1, "dt_model: %s line %0d: %s is not finite", path, line_number, name);
            values[index] = value;
            seen[index]   = 1'b1;
        end
        $fclose(file);

        for (int i = 0; i < COUNT; i++)
            if (!seen[i])
                $fatal(1, "dt_model: %s has no %s", path, parameter_name(i));
        if (values[39] <= 0.0 || values[40] <= 0.0)
            $fatal(1, "dt_model: %s: c1 and c2 must be positive", path);

        for (int k = 0; k < CELLS; k++)
            cell_current[k] = values[k];
        rp  = values[31];
        rn  = values[32];
        gm1 = values[33];
        gm2 = values[34];
        gm3 = values[35];
        gm4 = values[36];
        gx  = values[37];
        go  = values[38];
        c1  = values[39];
        c2  = values[40];
    end

    // ------------------------------------------------------------------------
    // Logic, DAC and filter
    // ------------------------------------------------------------------------

    logic [30:0] dac_therm;
    real         vin;

    dt_logic u_logic (
        .CLK   (CLK),
        .RST_N (RST_N),
        .WORD  (WORD),
        .DEM   (DEM),
        .THERM (THERM)
    );

    // BYPASS_CODE must change on the rising edge, as THERM does.
    assign dac_therm = BYPASS ? ~(31'h7FFF_FFFF << BYPASS_CODE) : THERM;

    dt_dac_model u_dac (
        .therm   (dac_therm),
        .current (cell_current),
        .rp      (rp),
        .rn      (rn),
        .vin     (vin)
    );

    dt_biquad_model #(
        .CLOCK_PERIOD (CLOCK_PERIOD)
    ) u_biquad (
        .clk (CLK),
        .vin (vin),
        .gm1 (gm1),
        .gm2 (gm2),
        .gm3 (gm3),
        .gm4 (gm4),
        .gx  (gx),
        .go  (go),
        .c1  (c1),
        .c2  (c2),
        .vx  (VX),
        .vo  (VO)
    );

endmodule
