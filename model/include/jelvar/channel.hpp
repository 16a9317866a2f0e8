#pragma once

#include <complex>
#include <cstddef>
#include <string>
#include <vector>

namespace jelvar {

// Channel of the lane bench: two equal, uncoupled single-ended lines with a
// ground return, so the differential response equals the single-ended one
// between 50 ohm ports. Each line is an RLGC ladder of symmetric pi sections
// carrying the loss, then a lossless line carrying the bulk delay.
//
// Per unit of the ladder (totals over all sections):
//   series  Z = jwL + 1 / (1 / r_high + sum_k 1 / (skin_r[k] + jw skin_l[k]))
//   shunt   Y = jwC + sum_k jw dielectric_c[k] / (1 + jw dielectric_r[k] dielectric_c[k])
// so R rises from its DC value to r_high and G rises about linearly with f.
struct ChannelPlan {
    double z0 = 50.0;
    int sections = 8;
    double section_delay = 4e-12;
    double bulk_delay = 250e-12;

    // pole frequencies (Hz) of the skin and dielectric branches
    std::vector<double> skin_poles = {0.05e9, 0.3e9, 1.8e9, 11e9};
    double skin_top = 44e9;
    std::vector<double> dielectric_poles = {0.5e9, 3e9, 18e9};

    // target loss skin_db * sqrt(f / reference) + dielectric_db * f / reference,
    // matched exactly at fit_low and reference
    double reference = 8e9;
    double skin_db = 3.0;
    double dielectric_db = 3.0;
    double fit_low = 2e9;
};

struct Channel {
    double z0 = 50.0;
    int sections = 1;
    double bulk_delay = 0.0;
    double l = 0.0;
    double c = 0.0;
    double r_high = 0.0;
    std::vector<double> skin_r, skin_l;
    std::vector<double> dielectric_r, dielectric_c;
};

// Skin scale sets r_high = s * sqrt(w_top), skin_r[k] = s * sqrt(w_k) and
// skin_l[k] = skin_r[k] / w_k. Dielectric scale sets dielectric_c[k] = d and
// dielectric_r[k] = 1 / (w_k d). Newton steps on (ln s, ln d) match the
// target at both fit frequencies. Throws on a bad plan or no convergence.
Channel fit_channel(const ChannelPlan& plan = ChannelPlan());

double target_loss_db(const ChannelPlan& plan, double frequency);

// Series impedance and shunt admittance of the whole ladder (bulk delay not included)
std::complex<double> series_impedance(const Channel& channel, double frequency);
std::complex<double> shunt_admittance(const Channel& channel, double frequency);

// S-parameters between z0 ports, ladder then delay line (ABCD cascade)
std::complex<double> s21(const Channel& channel, double frequency);
std::complex<double> s11(const Channel& channel, double frequency);
double loss_db(const Channel& channel, double frequency);
double return_loss_db(const Channel& channel, double frequency);
double dc_resistance(const Channel& channel);

// lowest return loss on the grid 0, step, 2 step, ... up to stop (Hz)
struct ReturnLoss {
    double db;
    double frequency;
};
ReturnLoss worst_return_loss(const Channel& channel, double stop, double step);

// Load voltage between z0 ports for an open-circuit source sampled every dt
// (v_load = S21 v_source / 2), by FFT with zero padding so the tail does not
// wrap. Returns as many samples as the source. Throws on an empty source or
// a non-positive dt.
std::vector<double> channel_output(const Channel& channel, const std::vector<double>& source, double dt);

// Load voltage for a 1 V open-circuit pulse that ramps up linearly from t = 0
// over rise / 0.8, starts down at t = width and ramps down over rise / 0.8,
// sampled at t = i dt for i < count. For an outer PAM4 symbol of the
// transmitter (+-0.4 V per side), the differential pulse is 0.8 times this.
std::vector<double> channel_pulse(const Channel& channel, double width, double rise, double dt,
                                   std::size_t count);

// .subckt tb_channel inp inn outp outn vss, the first line a comment naming the generator
void write_channel_netlist(const Channel& channel, const std::string& path, const std::string& generator);

// frequency_ghz,s21_db,s11_db from 0 to stop in steps of step (Hz)
void write_s21_csv(const Channel& channel, const std::string& path, double stop, double step);

}  // namespace jelvar
