#include "jelvar/wave.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace jelvar {

namespace {

std::string where(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line) + ": ";
}

double parse_number(const std::string& token, const std::string& path, std::size_t line)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(where(path, line) + "not a number: '" + token + "'");
    return value;
}

// numeric rows of a fixed width, blank lines skipped
std::vector<std::vector<double>> read_table(const std::string& path, std::size_t columns)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    std::vector<std::vector<double>> rows;
    std::string text;
    std::size_t line = 0;
    while (std::getline(file, text)) {
        ++line;
        std::istringstream fields(text);
        std::vector<double> row;
        std::string token;
        while (fields >> token)
            row.push_back(parse_number(token, path, line));
        if (row.empty())
            continue;
        if (row.size() != columns)
            throw std::runtime_error(where(path, line) + std::to_string(row.size()) +
                                     " columns, expected " + std::to_string(columns));
        rows.push_back(std::move(row));
    }
    if (rows.size() < 2)
        throw std::runtime_error(path + ": fewer than two rows");
    return rows;
}

void check_scale(const std::vector<double>& scale, const std::string& path, const char* name)
{
    for (std::size_t i = 1; i < scale.size(); ++i)
        if (scale[i] < scale[i - 1])
            throw std::runtime_error(path + ": " + name + " runs backwards at row " +
                                     std::to_string(i + 1));
}

}  // namespace

std::vector<Wave> read_wrdata(const std::string& path, std::size_t signals)
{
    if (signals == 0)
        throw std::runtime_error(path + ": no signals requested");
    const auto rows = read_table(path, 2 * signals);

    std::vector<Wave> waves(signals);
    for (std::size_t s = 0; s < signals; ++s) {
        auto& wave = waves[s];
        wave.t.reserve(rows.size());
        wave.v.reserve(rows.size());
        for (const auto& row : rows) {
            wave.t.push_back(row[2 * s]);
            wave.v.push_back(row[2 * s + 1]);
        }
        check_scale(wave.t, path, "time");
    }
    return waves;
}

std::vector<FrequencyResponse> read_wrdata_ac(const std::string& path, std::size_t signals)
{
    if (signals == 0)
        throw std::runtime_error(path + ": no signals requested");
    const auto rows = read_table(path, 3 * signals);

    std::vector<FrequencyResponse> responses(signals);
    for (std::size_t s = 0; s < signals; ++s) {
        auto& response = responses[s];
        for (const auto& row : rows) {
            response.f.push_back(row[3 * s]);
            response.h.emplace_back(row[3 * s + 1], row[3 * s + 2]);
        }
        check_scale(response.f, path, "frequency");
    }
    return responses;
}

double value_at(const Wave& wave, double t)
{
    const auto& time = wave.t;
    if (time.empty() || time.size() != wave.v.size())
        throw std::runtime_error("value_at: empty or ragged wave");
    if (t < time.front() || t > time.back())
        throw std::runtime_error("value_at: t = " + std::to_string(t) + " s outside the wave");

    // last point at or before t, so a repeated time point takes its later value
    const auto after = std::upper_bound(time.begin(), time.end(), t);
    const std::size_t i = static_cast<std::size_t>(after - time.begin()) - 1;
    if (i + 1 == time.size() || time[i + 1] == time[i])
        return wave.v[i];
    const double x = (t - time[i]) / (time[i + 1] - time[i]);
    return wave.v[i] + x * (wave.v[i + 1] - wave.v[i]);
}

std::vector<double> values_at(const Wave& wave, const std::vector<double>& times)
{
    std::vector<double> values;
    values.reserve(times.size());
    for (double t : times)
        values.push_back(value_at(wave, t));
    return values;
}

Wave difference(const Wave& p, const Wave& n)
{
    Wave result;
    result.t = p.t;
    result.v.reserve(p.t.size());
    for (std::size_t i = 0; i < p.t.size(); ++i)
        result.v.push_back(p.v.at(i) - value_at(n, p.t[i]));
    return result;
}

std::vector<double> crossings(const Wave& wave, double level, Edge edge)
{
    if (wave.t.size() != wave.v.size())
        throw std::runtime_error("crossings: ragged wave");

    // A point exactly on the level counts with the side it came from, so a
    // wave that touches the level and turns back gives no crossing.
    std::vector<double> times;
    int side = 0;
    std::size_t last = 0;
    for (std::size_t i = 0; i < wave.v.size(); ++i) {
        const double d = wave.v[i] - level;
        const int now = d > 0 ? 1 : (d < 0 ? -1 : 0);
        if (now == 0)
            continue;
        if (side != 0 && now != side) {
            const bool rising = now > 0;
            if (edge == Edge::either || rising == (edge == Edge::rising)) {
                const double v0 = wave.v[last] - level;
                const double v1 = d;
                const double x = v0 / (v0 - v1);
                times.push_back(wave.t[last] + x * (wave.t[i] - wave.t[last]));
            }
        }
        side = now;
        last = i;
    }
    return times;
}

}  // namespace jelvar
