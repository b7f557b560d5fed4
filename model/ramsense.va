// ---------------------------------------------------------------------------
// ramsense.va    Behavioural model of the transimpedance amplifier
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module ramsense_va(VDD, VSS, IINP, IINN, OUTP, OUTN, IBIAS);
  inout VDD, VSS, IINP, IINN, OUTP, OUTN, IBIAS;
  electrical VDD, VSS, IINP, IINN, OUTP, OUTN, IBIAS;

  // amplifier state: dominant pole with compression, second pole,
  // output common mode
  electrical state, second, common;

  // rectification bands: low-pass and band-pass outputs of each
  electrical low1, band1, low2, band2, low3, band3, low4, band4, low5, band5, low6, band6;

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------

  // open-loop differential gain
  parameter real a0    = 1e4     from (1:inf);     // DC gain, V/V
  parameter real fp1   = 5e3     from (0:inf);     // dominant pole, Hz
  parameter real fp2   = 150e6   from (0:inf);     // second pole, Hz
  parameter real vsat  = 2.0     from (0:inf);     // differential compression level, V
  parameter real vos   = 0       from (-1:1);      // input-referred offset, V
  parameter real rout  = 10      from (0:inf);     // output resistance per side, ohm

  // output common mode
  parameter real ratio = 0.55    from (0:1);       // VOCM over the supply
  parameter real fcm   = 20e6    from (0:inf);     // common-mode loop pole, Hz

  // input and feedback network per side
  parameter real cin   = 30e-15  from [0:inf);     // input capacitance, F
  parameter real rf    = 10e3    from (0:inf);     // feedback resistor, ohm
  parameter real cf    = 1.5e-12 from [0:inf);     // feedback capacitor, F

  // supply and bias pins
  parameter real idd   = 1.2e-3  from [0:inf);     // supply current, A
  parameter real rbias = 88e3    from (0:inf);     // IBIAS pin to VSS, ohm

  // rectification: input-referred shift per squared band output, V/V^2
  parameter real qband = 0.5     from (0:inf);
  parameter real fr1 = 1e6,   fr2 = 10e6,  fr3 = 100e6, fr4 = 250e6, fr5 = 700e6, fr6 = 2.4e9;
  parameter real kr1 = 0,     kr2 = 0,     kr3 = 0,     kr4 = 0,     kr5 = 0,     kr6 = 0;

  real vid, vrect, vsup, vod, gbw;

  analog begin
    vsup = V(VDD, VSS);
    gbw  = a0 * fp1;

    // -------------------------------------------------------------------------
    // Rectification bands
    // -------------------------------------------------------------------------

    // Each band is a second-order band-pass of the supply with unity gain at
    // its centre. The squared band outputs, weighted by kr, are the DC shift
    // that the supply tone leaves at the amplifier input.
    I(low1)  <+ V(low1) + V(band1) / qband + ddt(V(band1)) / (`M_TWO_PI * fr1) - vsup;
    I(band1) <+ V(band1) - ddt(V(low1)) / (`M_TWO_PI * fr1);
    I(low2)  <+ V(low2) + V(band2) / qband + ddt(V(band2)) / (`M_TWO_PI * fr2) - vsup;
    I(band2) <+ V(band2) - ddt(V(low2)) / (`M_TWO_PI * fr2);
    I(low3)  <+ V(low3) + V(band3) / qband + ddt(V(band3)) / (`M_TWO_PI * fr3) - vsup;
    I(band3) <+ V(band3) - ddt(V(low3)) / (`M_TWO_PI * fr3);
    I(low4)  <+ V(low4) + V(band4) / qband + ddt(V(band4)) / (`M_TWO_PI * fr4) - vsup;
    I(band4) <+ V(band4) - ddt(V(low4)) / (`M_TWO_PI * fr4);
    I(low5)  <+ V(low5) + V(band5) / qband + ddt(V(band5)) / (`M_TWO_PI * fr5) - vsup;
    I(band5) <+ V(band5) - ddt(V(low5)) / (`M_TWO_PI * fr5);
    I(low6)  <+ V(low6) + V(band6) / qband + ddt(V(band6)) / (`M_TWO_PI * fr6) - vsup;
    I(band6) <+ V(band6) - ddt(V(low6)) / (`M_TWO_PI * fr6);

    vrect = kr1 * pow(V(band1) / qband, 2) + kr2 * pow(V(band2) / qband, 2)
          + kr3 * pow(V(band3) / qband, 2) + kr4 * pow(V(band4) / qband, 2)
          + kr5 * pow(V(band5) / qband, 2) + kr6 * pow(V(band6) / qband, 2);

    // -------------------------------------------------------------------------
    // Open-loop gain
    // -------------------------------------------------------------------------

    vid = V(IINP, IINN) + vos + vrect;

    // The dominant pole integrates at the gain-bandwidth product at every
    // level, while the static gain falls as vsat * tanh(state) nears vsat.
    I(state)  <+ vsat * V(state) / a0 - vid
               + ddt(vsat * tanh(V(state))) / (`M_TWO_PI * gbw);
    I(second) <+ V(second) - vsat * tanh(V(state))
               + ddt(V(second)) / (`M_TWO_PI * fp2);
    vod = V(second);

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    I(common) <+ V(common) - V(VSS) - ratio * vsup
               + ddt(V(common)) / (`M_TWO_PI * fcm);
    I(OUTP, VSS) <+ (V(OUTP) - V(common) - vod / 2) / rout;
    I(OUTN, VSS) <+ (V(OUTN) - V(common) + vod / 2) / rout;

    // -------------------------------------------------------------------------
    // Input, feedback and pins
    // -------------------------------------------------------------------------

    I(IINP, VSS)  <+ cin * ddt(V(IINP, VSS));
    I(IINN, VSS)  <+ cin * ddt(V(IINN, VSS));
    I(IINP, OUTN) <+ V(IINP, OUTN) / rf + cf * ddt(V(IINP, OUTN));
    I(IINN, OUTP) <+ V(IINN, OUTP) / rf + cf * ddt(V(IINN, OUTP));
    I(VDD, VSS)   <+ idd;
    I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
  end
endmodule
