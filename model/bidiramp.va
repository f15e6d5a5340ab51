// bidiramp behavioural model: a fitted two-port for each direction, per-code gain and a
// saturating transfer, with the macro's pins

`include "disciplines.vams"

module bidiramp_va(RFA, RFB, VDD, VSS, DIR, EN, CODE3, CODE2, CODE1, CODE0, IPTAT);
  inout RFA, RFB, VDD, VSS, DIR, EN, CODE3, CODE2, CODE1, CODE0, IPTAT;
  electrical RFA, RFB, VDD, VSS, DIR, EN, CODE3, CODE2, CODE1, CODE0, IPTAT;

  // Pole states, five second-order sections driven by each port voltage. Time is scaled
  // by w0 so that every state is of the order of the port voltage.
  electrical xa1_1, xa2_1, xa1_2, xa2_2, xa1_3, xa2_3, xa1_4, xa2_4, xa1_5, xa2_5;
  electrical xb1_1, xb2_1, xb1_2, xb2_2, xb1_3, xb2_3, xb1_4, xb2_4, xb1_5, xb2_5;

  // logic inputs
  parameter real vsw = 0.05 from (0:inf);

  // common poles, s^2 + a1 s + a0 in s/w0
  parameter real w0 = 1.2566370614e11 from (0:inf);
  parameter real a0_1 = 1, a1_1 = 2, a0_2 = 1, a1_2 = 2, a0_3 = 1, a1_3 = 2;
  parameter real a0_4 = 1, a1_4 = 2, a0_5 = 1, a1_5 = 2;

  // Y parameters of the fitted code, forward (f) and reverse (r). yij is the current into
  // port i for the voltage at port j: d is the constant term, e the s/w0 term, and b0, b1
  // weigh the two states of each section.
  parameter real yaa_f_d = 0.02, yaa_f_e = 0;
  parameter real yaa_f_b0_1 = 0, yaa_f_b1_1 = 0, yaa_f_b0_2 = 0, yaa_f_b1_2 = 0, yaa_f_b0_3 = 0, yaa_f_b1_3 = 0;
  parameter real yaa_f_b0_4 = 0, yaa_f_b1_4 = 0, yaa_f_b0_5 = 0, yaa_f_b1_5 = 0;
  parameter real yab_f_d = 0, yab_f_e = 0;
  parameter real yab_f_b0_1 = 0, yab_f_b1_1 = 0, yab_f_b0_2 = 0, yab_f_b1_2 = 0, yab_f_b0_3 = 0, yab_f_b1_3 = 0;
  parameter real yab_f_b0_4 = 0, yab_f_b1_4 = 0, yab_f_b0_5 = 0, yab_f_b1_5 = 0;
  parameter real yba_f_d = 0, yba_f_e = 0;
  parameter real yba_f_b0_1 = 0, yba_f_b1_1 = 0, yba_f_b0_2 = 0, yba_f_b1_2 = 0, yba_f_b0_3 = 0, yba_f_b1_3 = 0;
  parameter real yba_f_b0_4 = 0, yba_f_b1_4 = 0, yba_f_b0_5 = 0, yba_f_b1_5 = 0;
  parameter real ybb_f_d = 0.02, ybb_f_e = 0;
  parameter real ybb_f_b0_1 = 0, ybb_f_b1_1 = 0, ybb_f_b0_2 = 0, ybb_f_b1_2 = 0, ybb_f_b0_3 = 0, ybb_f_b1_3 = 0;
  parameter real ybb_f_b0_4 = 0, ybb_f_b1_4 = 0, ybb_f_b0_5 = 0, ybb_f_b1_5 = 0;
  parameter real yaa_r_d = 0.02, yaa_r_e = 0;
  parameter real yaa_r_b0_1 = 0, yaa_r_b1_1 = 0, yaa_r_b0_2 = 0, yaa_r_b1_2 = 0, yaa_r_b0_3 = 0, yaa_r_b1_3 = 0;
  parameter real yaa_r_b0_4 = 0, yaa_r_b1_4 = 0, yaa_r_b0_5 = 0, yaa_r_b1_5 = 0;
  parameter real yab_r_d = 0, yab_r_e = 0;
  parameter real yab_r_b0_1 = 0, yab_r_b1_1 = 0, yab_r_b0_2 = 0, yab_r_b1_2 = 0, yab_r_b0_3 = 0, yab_r_b1_3 = 0;
  parameter real yab_r_b0_4 = 0, yab_r_b1_4 = 0, yab_r_b0_5 = 0, yab_r_b1_5 = 0;
  parameter real yba_r_d = 0, yba_r_e = 0;
  parameter real yba_r_b0_1 = 0, yba_r_b1_1 = 0, yba_r_b0_2 = 0, yba_r_b1_2 = 0, yba_r_b0_3 = 0, yba_r_b1_3 = 0;
  parameter real yba_r_b0_4 = 0, yba_r_b1_4 = 0, yba_r_b0_5 = 0, yba_r_b1_5 = 0;
  parameter real ybb_r_d = 0.02, ybb_r_e = 0;
  parameter real ybb_r_b0_1 = 0, ybb_r_b1_1 = 0, ybb_r_b0_2 = 0, ybb_r_b1_2 = 0, ybb_r_b0_3 = 0, ybb_r_b1_3 = 0;
  parameter real ybb_r_b0_4 = 0, ybb_r_b1_4 = 0, ybb_r_b0_5 = 0, ybb_r_b1_5 = 0;

  // Transfer scale of every code, which sets its gain at 16 GHz, and the code whose two-ports
  // were fitted (scale 1)
  parameter integer code_ref = 0 from [0:15];
  parameter real scale_f_0 = 1, scale_f_1 = 1, scale_f_2 = 1, scale_f_3 = 1, scale_f_4 = 1, scale_f_5 = 1;
  parameter real scale_f_6 = 1, scale_f_7 = 1, scale_f_8 = 1, scale_f_9 = 1, scale_f_10 = 1, scale_f_11 = 1;
  parameter real scale_f_12 = 1, scale_f_13 = 1, scale_f_14 = 1, scale_f_15 = 1;
  parameter real scale_r_0 = 1, scale_r_1 = 1, scale_r_2 = 1, scale_r_3 = 1, scale_r_4 = 1, scale_r_5 = 1;
  parameter real scale_r_6 = 1, scale_r_7 = 1, scale_r_8 = 1, scale_r_9 = 1, scale_r_10 = 1, scale_r_11 = 1;
  parameter real scale_r_12 = 1, scale_r_13 = 1, scale_r_14 = 1, scale_r_15 = 1;

  // transfer current limit at code_ref, and its change per code
  parameter real isat_f = 0.01 from (0:inf), isat_r = 0.01 from (0:inf);
  parameter real isat_step_f = 0, isat_step_r = 0;

  // supply current i0 + i1 code when enabled, and when idle; the reference pin as a resistor to VDD
  parameter real idd_f_0 = 0, idd_f_1 = 0, idd_r_0 = 0, idd_r_1 = 0, idd_idle = 0;
  parameter real r_iptat = 1e4 from (0:inf);

  real vdd, fwd, on, b3, b2, b1, b0, code, va, vb, dva, dvb;
  real yaa_f, yab_f, yba_f, ybb_f, yaa_r, yab_r, yba_r, ybb_r;
  real scale_f, scale_r, limit_f, limit_r, transfer_f, transfer_r;

  analog function real level;
    input v, vdd, vsw;
    real v, vdd, vsw;
    begin
      level = 0.5*(1 + tanh((v - 0.5*vdd)/vsw));
    end
  endfunction

  // multilinear in the four bits, so exact at every code and smooth between them
  analog function real table16;
    input b3, b2, b1, b0, t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14, t15;
    real b3, b2, b1, b0, t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14, t15;
    real q0, q1, q2, q3;
    begin
      q0 = (1 - b1)*((1 - b0)*t0 + b0*t1) + b1*((1 - b0)*t2 + b0*t3);
      q1 = (1 - b1)*((1 - b0)*t4 + b0*t5) + b1*((1 - b0)*t6 + b0*t7);
      q2 = (1 - b1)*((1 - b0)*t8 + b0*t9) + b1*((1 - b0)*t10 + b0*t11);
      q3 = (1 - b1)*((1 - b0)*t12 + b0*t13) + b1*((1 - b0)*t14 + b0*t15);
      table16 = (1 - b3)*((1 - b2)*q0 + b2*q1) + b3*((1 - b2)*q2 + b2*q3);
    end
  endfunction

  analog begin
    // pins
    vdd = V(VDD, VSS);
    fwd = level(V(DIR, VSS), vdd, vsw);
    on = level(V(EN, VSS), vdd, vsw);
    b3 = level(V(CODE3, VSS), vdd, vsw);
    b2 = level(V(CODE2, VSS), vdd, vsw);
    b1 = level(V(CODE1, VSS), vdd, vsw);
    b0 = level(V(CODE0, VSS), vdd, vsw);
    code = 8*b3 + 4*b2 + 2*b1 + b0;
    va = V(RFA, VSS);
    vb = V(RFB, VSS);
    dva = ddt(va)/w0;
    dvb = ddt(vb)/w0;

    // sections driven by port A
    I(xa1_1) <+ ddt(V(xa1_1))/w0 - V(xa2_1);
    I(xa2_1) <+ ddt(V(xa2_1))/w0 + a0_1*V(xa1_1) + a1_1*V(xa2_1) - va;
    I(xa1_2) <+ ddt(V(xa1_2))/w0 - V(xa2_2);
    I(xa2_2) <+ ddt(V(xa2_2))/w0 + a0_2*V(xa1_2) + a1_2*V(xa2_2) - va;
    I(xa1_3) <+ ddt(V(xa1_3))/w0 - V(xa2_3);
    I(xa2_3) <+ ddt(V(xa2_3))/w0 + a0_3*V(xa1_3) + a1_3*V(xa2_3) - va;
    I(xa1_4) <+ ddt(V(xa1_4))/w0 - V(xa2_4);
    I(xa2_4) <+ ddt(V(xa2_4))/w0 + a0_4*V(xa1_4) + a1_4*V(xa2_4) - va;
    I(xa1_5) <+ ddt(V(xa1_5))/w0 - V(xa2_5);
    I(xa2_5) <+ ddt(V(xa2_5))/w0 + a0_5*V(xa1_5) + a1_5*V(xa2_5) - va;

    // sections driven by port B
    I(xb1_1) <+ ddt(V(xb1_1))/w0 - V(xb2_1);
    I(xb2_1) <+ ddt(V(xb2_1))/w0 + a0_1*V(xb1_1) + a1_1*V(xb2_1) - vb;
    I(xb1_2) <+ ddt(V(xb1_2))/w0 - V(xb2_2);
    I(xb2_2) <+ ddt(V(xb2_2))/w0 + a0_2*V(xb1_2) + a1_2*V(xb2_2) - vb;
    I(xb1_3) <+ ddt(V(xb1_3))/w0 - V(xb2_3);
    I(xb2_3) <+ ddt(V(xb2_3))/w0 + a0_3*V(xb1_3) + a1_3*V(xb2_3) - vb;
    I(xb1_4) <+ ddt(V(xb1_4))/w0 - V(xb2_4);
    I(xb2_4) <+ ddt(V(xb2_4))/w0 + a0_4*V(xb1_4) + a1_4*V(xb2_4) - vb;
    I(xb1_5) <+ ddt(V(xb1_5))/w0 - V(xb2_5);
    I(xb2_5) <+ ddt(V(xb2_5))/w0 + a0_5*V(xb1_5) + a1_5*V(xb2_5) - vb;

    // forward two-port
    yaa_f = yaa_f_d*va + yaa_f_e*dva
      + yaa_f_b0_1*V(xa1_1) + yaa_f_b1_1*V(xa2_1) + yaa_f_b0_2*V(xa1_2) + yaa_f_b1_2*V(xa2_2)
      + yaa_f_b0_3*V(xa1_3) + yaa_f_b1_3*V(xa2_3) + yaa_f_b0_4*V(xa1_4) + yaa_f_b1_4*V(xa2_4)
      + yaa_f_b0_5*V(xa1_5) + yaa_f_b1_5*V(xa2_5);
    yba_f = yba_f_d*va + yba_f_e*dva
      + yba_f_b0_1*V(xa1_1) + yba_f_b1_1*V(xa2_1) + yba_f_b0_2*V(xa1_2) + yba_f_b1_2*V(xa2_2)
      + yba_f_b0_3*V(xa1_3) + yba_f_b1_3*V(xa2_3) + yba_f_b0_4*V(xa1_4) + yba_f_b1_4*V(xa2_4)
      + yba_f_b0_5*V(xa1_5) + yba_f_b1_5*V(xa2_5);
    yab_f = yab_f_d*vb + yab_f_e*dvb
      + yab_f_b0_1*V(xb1_1) + yab_f_b1_1*V(xb2_1) + yab_f_b0_2*V(xb1_2) + yab_f_b1_2*V(xb2_2)
      + yab_f_b0_3*V(xb1_3) + yab_f_b1_3*V(xb2_3) + yab_f_b0_4*V(xb1_4) + yab_f_b1_4*V(xb2_4)
      + yab_f_b0_5*V(xb1_5) + yab_f_b1_5*V(xb2_5);
    ybb_f = ybb_f_d*vb + ybb_f_e*dvb
      + ybb_f_b0_1*V(xb1_1) + ybb_f_b1_1*V(xb2_1) + ybb_f_b0_2*V(xb1_2) + ybb_f_b1_2*V(xb2_2)
      + ybb_f_b0_3*V(xb1_3) + ybb_f_b1_3*V(xb2_3) + ybb_f_b0_4*V(xb1_4) + ybb_f_b1_4*V(xb2_4)
      + ybb_f_b0_5*V(xb1_5) + ybb_f_b1_5*V(xb2_5);

    // reverse two-port
    yaa_r = yaa_r_d*va + yaa_r_e*dva
      + yaa_r_b0_1*V(xa1_1) + yaa_r_b1_1*V(xa2_1) + yaa_r_b0_2*V(xa1_2) + yaa_r_b1_2*V(xa2_2)
      + yaa_r_b0_3*V(xa1_3) + yaa_r_b1_3*V(xa2_3) + yaa_r_b0_4*V(xa1_4) + yaa_r_b1_4*V(xa2_4)
      + yaa_r_b0_5*V(xa1_5) + yaa_r_b1_5*V(xa2_5);
    yba_r = yba_r_d*va + yba_r_e*dva
      + yba_r_b0_1*V(xa1_1) + yba_r_b1_1*V(xa2_1) + yba_r_b0_2*V(xa1_2) + yba_r_b1_2*V(xa2_2)
      + yba_r_b0_3*V(xa1_3) + yba_r_b1_3*V(xa2_3) + yba_r_b0_4*V(xa1_4) + yba_r_b1_4*V(xa2_4)
      + yba_r_b0_5*V(xa1_5) + yba_r_b1_5*V(xa2_5);
    yab_r = yab_r_d*vb + yab_r_e*dvb
      + yab_r_b0_1*V(xb1_1) + yab_r_b1_1*V(xb2_1) + yab_r_b0_2*V(xb1_2) + yab_r_b1_2*V(xb2_2)
      + yab_r_b0_3*V(xb1_3) + yab_r_b1_3*V(xb2_3) + yab_r_b0_4*V(xb1_4) + yab_r_b1_4*V(xb2_4)
      + yab_r_b0_5*V(xb1_5) + yab_r_b1_5*V(xb2_5);
    ybb_r = ybb_r_d*vb + ybb_r_e*dvb
      + ybb_r_b0_1*V(xb1_1) + ybb_r_b1_1*V(xb2_1) + ybb_r_b0_2*V(xb1_2) + ybb_r_b1_2*V(xb2_2)
      + ybb_r_b0_3*V(xb1_3) + ybb_r_b1_3*V(xb2_3) + ybb_r_b0_4*V(xb1_4) + ybb_r_b1_4*V(xb2_4)
      + ybb_r_b0_5*V(xb1_5) + ybb_r_b1_5*V(xb2_5);

    // Only the transfer term scales with code, so port match and isolation stay those of
    // code_ref.
    scale_f = table16(b3, b2, b1, b0, scale_f_0, scale_f_1, scale_f_2, scale_f_3, scale_f_4,
                      scale_f_5, scale_f_6, scale_f_7, scale_f_8, scale_f_9, scale_f_10, scale_f_11,
                      scale_f_12, scale_f_13, scale_f_14, scale_f_15);
    scale_r = table16(b3, b2, b1, b0, scale_r_0, scale_r_1, scale_r_2, scale_r_3, scale_r_4,
                      scale_r_5, scale_r_6, scale_r_7, scale_r_8, scale_r_9, scale_r_10, scale_r_11,
                      scale_r_12, scale_r_13, scale_r_14, scale_r_15);

    // saturating transfer, the limit a straight line in code
    limit_f = max(isat_f + isat_step_f*(code - code_ref), 1e-6);
    limit_r = max(isat_r + isat_step_r*(code - code_ref), 1e-6);
    transfer_f = on*limit_f*tanh(scale_f*yba_f/limit_f);
    transfer_r = on*limit_r*tanh(scale_r*yab_r/limit_r);

    // port currents, blended by direction
    I(RFA, VSS) <+ fwd*(yaa_f + yab_f) + (1 - fwd)*(yaa_r + transfer_r);
    I(RFB, VSS) <+ fwd*(ybb_f + transfer_f) + (1 - fwd)*(ybb_r + yba_r);

    // supply and reference pin
    I(VDD, VSS) <+ on*(fwd*(idd_f_0 + idd_f_1*code) + (1 - fwd)*(idd_r_0 + idd_r_1*code))
                   + (1 - on)*idd_idle;
    I(VDD, IPTAT) <+ V(VDD, IPTAT)/r_iptat;
  end
endmodule
