// Waveforms from ngspice wrdata files
#pragma once

#include <complex>
#include <cstddef>
#include <string>
#include <vector>

namespace jelvar {

struct Wave {
    std::vector<double> t;
    std::vector<double> v;
};

struct FrequencyResponse {
    std::vector<double> f;
    std::vector<std::complex<double>> h;
};

enum class Edge { rising, falling, either };

// Transient wrdata: one "t v" column pair per signal, wr_singlescale and
// wr_vecnames unset. Throws on a missing file, short row, non-number or
// time running backwards.
std::vector<Wave> read_wrdata(const std::string& path, std::size_t signals);

// AC wrdata: one "f re im" column triple per signal.
std::vector<FrequencyResponse> read_wrdata_ac(const std::string& path, std::size_t signals);

// linear interpolation, throws outside the wave
double value_at(const Wave& wave, double t);
std::vector<double> values_at(const Wave& wave, const std::vector<double>& times);

// p - n on the time points of p
Wave difference(const Wave& p, const Wave& n);

// interpolated times where the wave passes level
std::vector<double> crossings(const Wave& wave, double level, Edge edge);

}  // namespace jelvar
