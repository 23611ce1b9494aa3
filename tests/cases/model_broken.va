`include "disciplines.vams"

module lna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    analog begin
        I(rfin, rfout) <+ undeclared * V(rfin, rfout);
    end
endmodule
