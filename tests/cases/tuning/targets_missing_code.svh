// A target table that lacks code 7
function automatic logic [11:0] f3_th(input logic [3:0] code);
  case (code)
    4'd0: f3_th = 12'd1900;
    4'd1: f3_th = 12'd1910;
    4'd2: f3_th = 12'd1920;
    4'd3: f3_th = 12'd1930;
    4'd4: f3_th = 12'd1940;
    4'd5: f3_th = 12'd1950;
    4'd6: f3_th = 12'd1960;
    4'd8: f3_th = 12'd1980;
    4'd9: f3_th = 12'd1990;
    4'd10: f3_th = 12'd2000;
    4'd11: f3_th = 12'd2010;
    4'd12: f3_th = 12'd2020;
    4'd13: f3_th = 12'd2030;
    4'd14: f3_th = 12'd2040;
    4'd15: f3_th = 12'd2050;
    default: f3_th = 12'd0;
  endcase
endfunction
