#include "jelvar/latch_sweep.hpp"
#include "jelvar/text.hpp"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace jelvar {

const std::vector<std::string> latch_ports = {"inp", "inn", "ckt", "ckr", "outp", "outn", "tail", "bias", "vdd", "vss"};

namespace {

[[noreturn]] void fail(int line, const std::string& what)
{
    throw std::runtime_error("model/src/latch_sweep.cpp:" + std::to_string(line) + ": " + what);
}

[[noreturn]] void bad_input(const std::string& name, int line, const std::string& what)
{
    throw std::runtime_error(name + ":" + std::to_string(line) + ": " + what);
}

// corners of the walk: vin, vd, drop below vdd
std::vector<std::array<double, 3>> waypoints(const SweepPlan& plan)
{
    const double d0 = plan.drop_nominal;
    return {{0.0, 0.0, d0},
            {-plan.vin_max, 0.0, d0},
            {plan.vin_max, 0.0, d0},
            {0.0, 0.0, d0},
            {0.0, -plan.vd_max, d0},
            {0.0, plan.vd_max, d0},
            {0.0, 0.0, d0},
            {0.0, 0.0, 0.0},
            {0.0, 0.0, plan.drop_max},
            {0.0, 0.0, d0}};
}

void check_plan(const SweepPlan& plan)
{
    if (plan.levels < 3) fail(__LINE__, "sweep needs at least three gate levels");
    if (plan.points < 8) fail(__LINE__, "sweep needs at least eight rows per ramp");
    if (!(plan.vin_max > 0.0 && plan.vd_max > 0.0 && plan.drop_max > plan.drop_nominal && plan.drop_nominal > 0.0))
        fail(__LINE__, "sweep ranges must be positive, with drop_max above drop_nominal");
    if (!(plan.ramp_time > 0.0 && plan.frequency > 0.0)) fail(__LINE__, "ramp time and frequency must be positive");
    if (!(plan.edge_slew > 0.0 && plan.edge_vin > 0.0 && plan.edge_step > 0.0
          && plan.edge_stop > plan.edge_start + plan.edge_slew / 0.8 && plan.edge_start > 0.0))
        fail(__LINE__, "edge read-out needs a positive slew, input and step, and room for the edge");
}

std::string number(double x)
{
    std::ostringstream out;
    out << std::setprecision(10) << x;
    return out.str();
}

// statements of a netlist, continuation lines joined and inline comments dropped
std::vector<std::string> statements(const std::string& path)
{
    std::ifstream in(path);
    if (!in) fail(__LINE__, "cannot read netlist " + path);
    std::string line, statement;
    std::vector<std::string> result;
    while (std::getline(in, line)) {
        const auto comment = line.find_first_of(";$");
        if (comment != std::string::npos) line.erase(comment);
        if (!line.empty() && line[0] == '+') {
            statement += ' ' + line.substr(1);
            continue;
        }
        if (!statement.empty()) result.push_back(statement);
        statement = line;
    }
    if (!statement.empty()) result.push_back(statement);
    return result;
}

// ports of a sub-cell as declared in a netlist
std::vector<std::string> subckt_ports(const std::string& path, const std::string& cell)
{
    for (const std::string& text : statements(path)) {
        const std::vector<std::string> words = split_words(lower_case(text));
        if (words.size() < 2 || words[0] != ".subckt" || words[1] != cell) continue;
        std::vector<std::string> ports;
        for (std::size_t i = 2; i < words.size() && words[i] != "params:" && words[i].find('=') == std::string::npos; ++i)
            ports.push_back(words[i]);
        return ports;
    }
    fail(__LINE__, "netlist " + path + " has no sub-cell " + cell);
}

// Elements of rx_slicer other than the two latches that touch the master's outputs or
// tail or the slave's tail (the offset mirror outputs and the wire loads), as tokens
// with those nets replaced by the roles p, n, tail and stail.
std::vector<std::vector<std::string>> master_loads(const std::string& path)
{
    std::vector<std::vector<std::string>> body;
    bool inside = false, found = false;
    for (const std::string& text : statements(path)) {
        std::vector<std::string> words = split_words(text);
        if (words.empty()) continue;
        const std::string keyword = lower_case(words[0]);
        if (keyword == ".subckt" && words.size() > 1 && lower_case(words[1]) == "rx_slicer") inside = found = true;
        else if (keyword == ".ends") inside = false;
        else if (inside && keyword[0] != '*') body.push_back(words);
    }
    if (!found) fail(__LINE__, "netlist " + path + " has no sub-cell rx_slicer");

    std::vector<std::pair<std::string, std::string>> roles;  // net, role
    for (const auto& words : body) {
        const std::string cell = lower_case(words.back());
        if (lower_case(words[0])[0] != 'x' || words.size() != 12) continue;
        if (cell == "rx_slicer_latch") {
            roles.push_back({lower_case(words[5]), "p"});
            roles.push_back({lower_case(words[6]), "n"});
            roles.push_back({lower_case(words[7]), "tail"});
        } else if (cell == "rx_slicer_slave") {
            roles.push_back({lower_case(words[7]), "stail"});
        }
    }
    if (roles.size() != 4) fail(__LINE__, "rx_slicer must hold one rx_slicer_latch and one rx_slicer_slave");

    std::vector<std::vector<std::string>> loads;
    for (auto words : body) {
        const char type = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
        const std::size_t nodes = type == 'n' ? 4 : (type == 'c' || type == 'r') ? 2 : 0;
        if (nodes == 0 || words.size() <= nodes) continue;
        bool touches = false;
        for (std::size_t i = 1; i <= nodes; ++i)
            for (const auto& role : roles)
                if (lower_case(words[i]) == role.first) {
                    words[i] = "@" + role.second;
                    touches = true;
                }
        if (touches) loads.push_back(words);
    }
    return loads;
}

// one copy of the master loads: roles become prefix + role, vdd stays, every other net is grounded
void write_loads(std::ostream& out, const std::vector<std::vector<std::string>>& loads, const std::string& prefix,
                 const std::string& opening)
{
    for (const auto& words : loads) {
        const char type = words[0][0];
        const std::size_t nodes = (type == 'n' || type == 'N') ? 4 : 2;
        out << opening << type << prefix << '_' << words[0].substr(1);
        for (std::size_t i = 1; i < words.size(); ++i) {
            std::string word = words[i];
            if (i <= nodes) {
                if (word[0] == '@') word = prefix + word.substr(1);
                else if (lower_case(word) != "vdd") word = "0";
            }
            out << ' ' << word;
        }
        out << '\n';
    }
}

std::vector<double> row_numbers(const std::string& text, const std::string& name, int line)
{
    std::istringstream words(text);
    std::vector<double> values;
    std::string word;
    while (words >> word) {
        char* end = nullptr;
        const double x = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || !std::isfinite(x)) bad_input(name, line, "'" + word + "' is not a number");
        values.push_back(x);
    }
    return values;
}

bool starts_numeric(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t");
    if (first == std::string::npos) return false;
    const char c = text[first];
    return std::isdigit(static_cast<unsigned char>(c)) || c == '-' || c == '+' || c == '.';
}

// columns of one branch instance
struct Instance {
    std::size_t p = 0, n = 0;
};

struct Point {
    double x, y;
};

// sort and average repeated abscissas (the walk passes most points twice)
void merge(std::vector<Point>& points, std::vector<double>& axis, std::vector<double>& values)
{
    std::sort(points.begin(), points.end(), [](const Point& a, const Point& b) { return a.x < b.x; });
    axis.clear();
    values.clear();
    std::size_t count = 0;
    for (const Point& point : points) {
        if (!axis.empty() && point.x - axis.back() < 1e-7) {
            values.back() = (values.back() * count + point.y) / (count + 1);
            ++count;
            continue;
        }
        axis.push_back(point.x);
        values.push_back(point.y);
        count = 1;
    }
}

struct SoftFit {
    double amplitude = 0.0, width = 0.1, knee = 2.0, gds = 0.0, sse = 0.0;
};

// y = -amplitude * soft(x) (+ gds * vd when linear), least squares in the linear
// coefficients for each knee and width
SoftFit fit_soft(const std::vector<Point>& points, const std::vector<double>& vd, bool linear)
{
    auto solve = [&](double width, double knee) {
        double ss = 0.0, sv = 0.0, vv = 0.0, ys = 0.0, yv = 0.0;
        for (std::size_t i = 0; i < points.size(); ++i) {
            const double s = soft_clip(points[i].x, width, knee), v = linear ? vd[i] : 0.0;
            ss += s * s;
            sv += s * v;
            vv += v * v;
            ys += points[i].y * s;
            yv += points[i].y * v;
        }
        SoftFit fit;
        fit.width = width;
        fit.knee = knee;
        double a = 0.0, g = 0.0;
        const double det = ss * vv - sv * sv;
        if (linear && det > 1e-12 * ss * vv) {
            a = (ys * vv - yv * sv) / det;
            g = (yv * ss - ys * sv) / det;
        } else if (ss > 0.0) {
            a = ys / ss;
        }
        fit.amplitude = 0.0 - a;
        fit.gds = g;
        for (std::size_t i = 0; i < points.size(); ++i) {
            const double e = points[i].y - a * soft_clip(points[i].x, width, knee) - g * (linear ? vd[i] : 0.0);
            fit.sse += e * e;
        }
        return fit;
    };

    SoftFit best;
    best.sse = HUGE_VAL;
    const double lo = std::log(0.005), hi = std::log(5.0);
    for (double knee : {1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 6.0}) {
        const int scan = 48;
        int at = 0;
        double least = HUGE_VAL;
        for (int s = 0; s <= scan; ++s) {
            const double e = solve(std::exp(lo + (hi - lo) * s / scan), knee).sse;
            if (e < least) least = e, at = s;
        }
        // golden section between the neighbours of the best scan point
        double a = lo + (hi - lo) * std::max(at - 1, 0) / scan, b = lo + (hi - lo) * std::min(at + 1, scan) / scan;
        const double ratio = 0.5 * (std::sqrt(5.0) - 1.0);
        double c = b - ratio * (b - a), d = a + ratio * (b - a);
        double fc = solve(std::exp(c), knee).sse, fd = solve(std::exp(d), knee).sse;
        for (int k = 0; k < 60; ++k) {
            if (fc < fd) {
                b = d, d = c, fd = fc;
                c = b - ratio * (b - a);
                fc = solve(std::exp(c), knee).sse;
            } else {
                a = c, c = d, fc = fd;
                d = a + ratio * (b - a);
                fd = solve(std::exp(d), knee).sse;
            }
        }
        const SoftFit fit = solve(std::exp(0.5 * (a + b)), knee);
        if (fit.sse < best.sse) best = fit;
    }
    return best;
}

}  // namespace

namespace {

// Lags of the two switches from the clock-edge read-out. The internal source nodes of the
// pairs must charge before a branch follows its clock, which the DC sweeps cannot see, so
// each gate is passed through a first-order lag, fitted on ln(vd) and on vc while |vd| is
// below 40 % of the held swing.
void fit_lags(const SweepFile& sweep, LatchParams& p, LatchFit& result)
{
    const std::string& file = sweep.name;
    const SweepBlock& edge = sweep.edge;
    const std::size_t col_t = edge.column("time", file), col_inp = edge.column("v(inp)", file);
    const std::size_t col_inn = edge.column("v(inn)", file), col_ckt = edge.column("v(ckt)", file);
    const std::size_t col_ckr = edge.column("v(ckr)", file), col_outp = edge.column("v(ep)", file);
    const std::size_t col_outn = edge.column("v(en)", file);
    const auto& rows = edge.rows;
    const double vin = rows.front()[col_inp] - rows.front()[col_inn];
    if (!(std::fabs(vin) > 1e-5)) bad_input(file, edge.line, "edge read-out has no input");

    // crossing and 10-90 % time of ckr
    auto when = [&](std::size_t column, double level) {
        for (std::size_t r = 1; r < rows.size(); ++r)
            if (rows[r - 1][column] < level && rows[r][column] >= level) {
                const double w = (level - rows[r - 1][column]) / (rows[r][column] - rows[r - 1][column]);
                return rows[r - 1][col_t] + w * (rows[r][col_t] - rows[r - 1][col_t]);
            }
        bad_input(file, edge.line, "ckr never rises through the edge read-out");
    };
    const double slew = when(col_ckr, 0.9 * p.vdd) - when(col_ckr, 0.1 * p.vdd);
    double crossing = -1.0;
    for (std::size_t r = 1; r < rows.size() && crossing < 0.0; ++r) {
        const double before = rows[r - 1][col_ckr] - rows[r - 1][col_ckt], after = rows[r][col_ckr] - rows[r][col_ckt];
        if (before < 0.0 && after >= 0.0)
            crossing = rows[r - 1][col_t] - before / (after - before) * (rows[r][col_t] - rows[r - 1][col_t]);
    }
    if (crossing < 0.0 || !(slew > 0.0)) bad_input(file, edge.line, "ckt and ckr never cross in the edge read-out");

    LatchParams trial = p;
    trial.lag_track = trial.lag_regen = 0.0;
    const double limit = 0.4 * LatchModel(trial).held_swing();
    std::vector<double> times, vd, vc;
    for (const auto& row : rows) {
        const double t = row[col_t] - crossing, d = (row[col_outp] - row[col_outn]) * (vin > 0.0 ? 1.0 : -1.0);
        if (t < -0.5 * slew / 0.8) continue;
        if (std::fabs(d) >= limit) break;
        if (!(d > 0.0)) bad_input(file, edge.line, "edge read-out does not follow the sign of its input");
        times.push_back(t);
        vd.push_back(d);
        vc.push_back(0.5 * (row[col_outp] + row[col_outn]));
    }
    if (times.size() < 20) bad_input(file, edge.line, "edge read-out has too few rows before the latch resolves");

    auto misfit = [&](double lag_track, double lag_regen) {
        trial.lag_track = lag_track;
        trial.lag_regen = lag_regen;
        std::vector<double> model_vd, model_vc;
        LatchModel(trial).trajectory(vin, slew, 0.0, times, model_vd, model_vc);
        double sum = 0.0;
        for (std::size_t i = 0; i < times.size(); ++i) {
            const double ratio = std::max(model_vd[i] * (vin > 0.0 ? 1.0 : -1.0), 1e-9) / vd[i];
            sum += std::pow(std::log(ratio), 2) + std::pow((model_vc[i] - vc[i]) / 0.05, 2);
        }
        return std::sqrt(sum / times.size());
    };

    // grid of 1 ps, then a pattern search down to 0.05 ps
    double best = HUGE_VAL, lag_t = 0.0, lag_r = 0.0;
    for (int i = 0; i <= 10; ++i)
        for (int j = 0; j <= 10; ++j) {
            const double e = misfit(i * 1e-12, j * 1e-12);
            if (e < best) best = e, lag_t = i * 1e-12, lag_r = j * 1e-12;
        }
    for (double step = 0.5e-12; step >= 0.05e-12; step *= 0.5) {
        bool moved = true;
        while (moved) {
            moved = false;
            for (const auto& move : {std::make_pair(step, 0.0), std::make_pair(-step, 0.0), std::make_pair(0.0, step),
                                     std::make_pair(0.0, -step)}) {
                const double t = lag_t + move.first, r = lag_r + move.second;
                if (t < 0.0 || r < 0.0) continue;
                const double e = misfit(t, r);
                if (e < best) best = e, lag_t = t, lag_r = r, moved = true;
            }
        }
    }
    p.lag_track = lag_t;
    p.lag_regen = lag_r;
    result.edge_misfit = best;
    result.edge_misfit_unlagged = misfit(0.0, 0.0);
}

}  // namespace

std::string latch_sweep_deck(const std::string& header, const std::string& netlist, const std::string& output,
                             const SweepPlan& plan)
{
    check_plan(plan);
    for (const char* cell : {"rx_slicer_latch", "rx_slicer_slave"}) {
        const std::vector<std::string> ports = subckt_ports(netlist, cell);
        if (ports == latch_ports) continue;
        std::string found;
        for (const std::string& port : ports) found += ' ' + port;
        fail(__LINE__, std::string(cell) + " ports changed to" + found + "; the sweep deck must follow them");
    }
    const auto loads = master_loads(netlist);
    const int levels = plan.levels;
    const auto walk = waypoints(plan);
    const double step = plan.ramp_time / plan.points;
    const double stop = plan.ramp_time * (walk.size() - 1);

    std::ostringstream deck;
    deck << "* latch branch sweeps for the Jelvar latch model\n";
    deck << ".include " << header << "\n";
    deck << ".include " << netlist << "\n\n";

    // Every coordinate moves by a slow ramp so that all rows are DC points; the outputs are
    // forced from vdd down, and the inputs about their common mode.
    auto pwl = [&](auto value) {
        std::string text = "pwl(";
        for (std::size_t i = 0; i < walk.size(); ++i)
            text += (i ? " " : "") + number(plan.ramp_time * i) + ' ' + number(value(walk[i]));
        return text + ")";
    };
    const auto& start = walk.front();
    deck << "vsupply vdd 0 dc {vdd}\n";
    deck << "vinp inp 0 dc " << number(plan.vcm_in + 0.5 * start[0]) << ' '
         << pwl([&](const auto& w) { return plan.vcm_in + 0.5 * w[0]; }) << "\n";
    deck << "vinn inn 0 dc " << number(plan.vcm_in - 0.5 * start[0]) << ' '
         << pwl([&](const auto& w) { return plan.vcm_in - 0.5 * w[0]; }) << "\n";
    deck << "vfp vdd opp dc " << number(start[2] - 0.5 * start[1]) << " ac 0.5 180 "
         << pwl([&](const auto& w) { return w[2] - 0.5 * w[1]; }) << "\n";
    deck << "vfn vdd opn dc " << number(start[2] + 0.5 * start[1]) << " ac 0.5 0 "
         << pwl([&](const auto& w) { return w[2] + 0.5 * w[1]; }) << "\n";

    // the slicer's own bias reference, fed as rx_idac feeds it
    deck << "ibias vdd bias dc {50u/rspread}\n";
    deck << "xbias bias 0 rx_slicer_bias\n\n";

    // One master per branch and gate level, each loaded by the slave and by the other
    // elements of rx_slicer on its nets, with the offset mirror at code zero (gate grounded).
    // The track instance at level 0 has both switches off and serves as the reference.
    auto instance = [&](const std::string& tag, int k, const std::string& ckt, const std::string& ckr) {
        const std::string id = tag + std::to_string(k);
        deck << "v" << id << "p opp " << id << "p dc 0\n";
        deck << "v" << id << "n opn " << id << "n dc 0\n";
        deck << "xm" << id << " inp inn " << ckt << ' ' << ckr << ' ' << id << "p " << id << "n " << id
             << "tail bias vdd 0 rx_slicer_latch\n";
        deck << "xs" << id << ' ' << id << "p " << id << "n " << ckr << ' ' << ckt << ' ' << id << "sp " << id
             << "sn " << id << "stail bias vdd 0 rx_slicer_slave\n";
        write_loads(deck, loads, id, "");
    };
    for (int k = 0; k < levels; ++k) {
        deck << "vckt" << k << " ckt" << k << " 0 dc {" << number(double(k) / (levels - 1)) << "*vdd}\n";
        instance("t", k, "ckt" + std::to_string(k), "0");
    }
    for (int k = 1; k < levels; ++k) {
        deck << "vckr" << k << " ckr" << k << " 0 dc {" << number(double(k) / (levels - 1)) << "*vdd}\n";
        instance("r", k, "0", "ckr" + std::to_string(k));
    }

    std::string tran_columns = "v(inp) v(inn) v(opp) v(opn) v(vdd)";
    std::string ac_columns;
    for (int k = 0; k < levels; ++k) {
        tran_columns += " v(ckt" + std::to_string(k) + ") i(vt" + std::to_string(k) + "p) i(vt" + std::to_string(k) + "n)";
        ac_columns += " i(vt" + std::to_string(k) + "p) i(vt" + std::to_string(k) + "n)";
    }
    for (int k = 1; k < levels; ++k) {
        tran_columns += " v(ckr" + std::to_string(k) + ") i(vr" + std::to_string(k) + "p) i(vr" + std::to_string(k) + "n)";
        ac_columns += " i(vr" + std::to_string(k) + "p) i(vr" + std::to_string(k) + "n)";
    }

    // The caller loads the corner's OSDI once, ahead of this deck.
    deck << "\n.control\n";
    deck << "set num_threads=1\n";
    deck << "set wr_singlescale\n";
    deck << "set wr_vecnames\n";
    deck << "set appendwrite\n";
    deck << "echo latch_sweep 1 > " << output << "\n";
    deck << "echo levels " << levels << " >> " << output << "\n";
    deck << "tran " << number(step) << ' ' << number(stop) << " 0 " << number(step) << "\n";
    deck << "linearize\n";
    deck << "echo block tran >> " << output << "\n";
    deck << "wrdata " << output << ' ' << tran_columns << "\n";
    deck << "ac lin 1 " << number(plan.frequency) << ' ' << number(plan.frequency) << "\n";
    deck << "echo block diff >> " << output << "\n";
    deck << "wrdata " << output << ac_columns << "\n";
    deck << "alter @vfn[acphase] = 180\n";
    deck << "ac lin 1 " << number(plan.frequency) << ' ' << number(plan.frequency) << "\n";
    deck << "echo block common >> " << output << "\n";
    deck << "wrdata " << output << ac_columns << "\n";
    deck << "rusage time\n";

    // one latch through a clock edge, driven through 50 ohm, as a circuit of its own
    const double edge_ramp = plan.edge_slew / 0.8;
    const std::string fall = number(plan.edge_start), done = number(plan.edge_start + edge_ramp);
    for (const std::string& line :
         {std::string("* latch clock edge for the Jelvar latch model"), ".include " + header, ".include " + netlist,
          std::string("vsupply vdd 0 dc {vdd}"), "vinp inp 0 dc " + number(plan.vcm_in + 0.5 * plan.edge_vin),
          "vinn inn 0 dc " + number(plan.vcm_in - 0.5 * plan.edge_vin),
          "vckt cktdrive 0 pwl(0 {vdd} " + fall + " {vdd} " + done + " 0)", std::string("rckt cktdrive ckt 50"),
          "vckr ckrdrive 0 pwl(0 0 " + fall + " 0 " + done + " {vdd})", std::string("rckr ckrdrive ckr 50"),
          std::string("ibias vdd bias dc {50u/rspread}"), std::string("xbias bias 0 rx_slicer_bias"),
          std::string("xm inp inn ckt ckr ep en etail bias vdd 0 rx_slicer_latch"),
          std::string("xs ep en ckr ckt slavep slaven estail bias vdd 0 rx_slicer_slave")})
        deck << "circbyline " << line << "\n";
    write_loads(deck, loads, "e", "circbyline ");
    deck << "circbyline .end\n";
    deck << "tran " << number(plan.edge_step) << ' ' << number(plan.edge_stop) << " 0 " << number(plan.edge_step)
         << "\n";
    deck << "linearize\n";
    deck << "echo block edge >> " << output << "\n";
    deck << "wrdata " << output << " v(inp) v(inn) v(ckt) v(ckr) v(ep) v(en)\n";
    deck << "rusage time\n";
    deck << ".endc\n.end\n";
    return deck.str();
}

std::size_t SweepBlock::column(const std::string& wanted, const std::string& file) const
{
    const std::string key = lower_case(wanted);
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == key) return i;
    bad_input(file, line, "block " + kind + " has no column " + wanted);
}

SweepFile read_sweep(std::istream& in, const std::string& name)
{
    SweepFile sweep;
    sweep.name = name;
    std::string text;
    int line = 0;
    auto keyword = [&](const std::string& key) {
        while (std::getline(in, text)) {
            ++line;
            const auto first = text.find_first_not_of(" \t\r");
            if (first == std::string::npos || text[first] == '#') continue;
            std::istringstream words(text);
            std::string word, value;
            words >> word >> value;
            if (word != key) bad_input(name, line, "expected '" + key + "', found '" + word + "'");
            return value;
        }
        bad_input(name, line + 1, "file ends before '" + key + "'");
    };

    if (keyword("latch_sweep") != "1") bad_input(name, line, "unknown sweep version");
    const std::string levels = keyword("levels");
    sweep.levels = std::atoi(levels.c_str());
    if (sweep.levels < 3) bad_input(name, line, "levels must be at least 3");

    for (SweepBlock* block : {&sweep.tran, &sweep.diff, &sweep.common, &sweep.edge}) {
        const std::string kind = block == &sweep.tran ? "tran"
            : block == &sweep.diff                    ? "diff"
            : block == &sweep.common                  ? "common"
                                                      : "edge";
        if (keyword("block") != kind) bad_input(name, line, "expected block " + kind);
        block->kind = kind;
        if (!std::getline(in, text)) bad_input(name, line + 1, "block " + kind + " has no column names");
        ++line;
        block->line = line;
        std::istringstream words(lower_case(text));
        std::string word;
        while (words >> word) block->names.push_back(word);
        if (block->names.empty() || starts_numeric(text)) bad_input(name, line, "block " + kind + " has no column names");
        // rows run until the next keyword line
        while (in.peek() != EOF) {
            const auto mark = in.tellg();
            if (!std::getline(in, text)) break;
            if (!starts_numeric(text)) {
                if (text.find_first_not_of(" \t\r") == std::string::npos) {
                    ++line;
                    continue;
                }
                in.seekg(mark);
                break;
            }
            ++line;
            std::vector<double> row = row_numbers(text, name, line);
            if (row.size() != block->names.size())
                bad_input(name, line, "row has " + std::to_string(row.size()) + " values for "
                                          + std::to_string(block->names.size()) + " columns");
            block->rows.push_back(std::move(row));
        }
        if (block->rows.empty()) bad_input(name, line, "block " + kind + " has no rows");
    }
    if (std::getline(in, text) && text.find_first_not_of(" \t\r") != std::string::npos)
        bad_input(name, line + 1, "unexpected text after the last block");
    return sweep;
}

SweepFile read_sweep(const std::string& path)
{
    std::ifstream in(path);
    if (!in) fail(__LINE__, "cannot read sweep " + path);
    return read_sweep(in, path);
}

LatchFit fit_latch(const SweepFile& sweep)
{
    const std::string& file = sweep.name;
    const SweepBlock& tran = sweep.tran;
    const int levels = sweep.levels;
    const std::size_t col_inp = tran.column("v(inp)", file), col_inn = tran.column("v(inn)", file);
    const std::size_t col_opp = tran.column("v(opp)", file), col_opn = tran.column("v(opn)", file);
    const std::size_t col_vdd = tran.column("v(vdd)", file);

    // instances: track k = 0..levels-1 (k = 0 off), regeneration k = 1..levels-1
    std::vector<Instance> track(levels), regen(levels);
    std::vector<double> gates(levels);
    for (int k = 0; k < levels; ++k) {
        const std::string id = std::to_string(k);
        track[k] = {tran.column("i(vt" + id + "p)", file), tran.column("i(vt" + id + "n)", file)};
        gates[k] = tran.rows.front()[tran.column("v(ckt" + id + ")", file)];
        if (k == 0) continue;
        regen[k] = {tran.column("i(vr" + id + "p)", file), tran.column("i(vr" + id + "n)", file)};
        const double gate = tran.rows.front()[tran.column("v(ckr" + id + ")", file)];
        if (std::fabs(gate - gates[k]) > 1e-3) bad_input(file, tran.line, "ckt and ckr levels differ at level " + id);
    }
    regen[0] = track[0];
    for (int k = 1; k < levels; ++k)
        if (!(gates[k] > gates[k - 1])) bad_input(file, tran.line, "gate levels are not ascending");

    LatchParams p;
    const auto& first = tran.rows.front();
    p.vdd = first[col_vdd];
    p.vc_nominal = 0.5 * (first[col_opp] + first[col_opn]);
    p.vcm_in = 0.5 * (first[col_inp] + first[col_inn]);
    if (!(p.vdd > 0.3 && p.vdd < 1.5)) bad_input(file, tran.line + 1, "supply is not near the kit's 0.7 V");

    // rows on each axis of the walk
    const double eps = 1e-6;
    std::vector<std::size_t> on_vin, on_vd, on_vc;
    for (std::size_t r = 0; r < tran.rows.size(); ++r) {
        const auto& row = tran.rows[r];
        const double vin = row[col_inp] - row[col_inn], vd = row[col_opp] - row[col_opn];
        const double vc = 0.5 * (row[col_opp] + row[col_opn]);
        const bool nominal = std::fabs(vc - p.vc_nominal) < eps;
        if (std::fabs(vd) < eps && nominal) on_vin.push_back(r);
        if (std::fabs(vin) < eps && nominal) on_vd.push_back(r);
        if (std::fabs(vin) < eps && std::fabs(vd) < eps) on_vc.push_back(r);
    }
    if (on_vin.size() < 8 || on_vd.size() < 8 || on_vc.size() < 8)
        bad_input(file, tran.line, "too few rows on the vin, vd or vc ramps");

    auto value = [&](std::size_t r, std::size_t c) { return tran.rows[r][c]; };
    auto diff = [&](std::size_t r, const Instance& x) {
        return (value(r, x.p) - value(r, x.n)) - (value(r, track[0].p) - value(r, track[0].n));
    };
    auto sum = [&](std::size_t r, const Instance& x) {
        return (value(r, x.p) + value(r, x.n)) - (value(r, track[0].p) + value(r, track[0].n));
    };
    auto vin_of = [&](std::size_t r) { return value(r, col_inp) - value(r, col_inn); };
    auto vd_of = [&](std::size_t r) { return value(r, col_opp) - value(r, col_opn); };
    auto vc_of = [&](std::size_t r) { return 0.5 * (value(r, col_opp) + value(r, col_opn)); };

    // load: the switched-off instance draws (vc - vdd) * 2 / R into its pins
    {
        double sx = 0.0, sy = 0.0, sxx = 0.0, sxy = 0.0;
        for (std::size_t r : on_vc) {
            const double x = vc_of(r), y = value(r, track[0].p) + value(r, track[0].n);
            sx += x, sy += y, sxx += x * x, sxy += x * y;
        }
        const double n = static_cast<double>(on_vc.size());
        const double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
        p.r = 2.0 / slope;
        if (!(p.r > 10.0 && p.r < 1e6)) bad_input(file, tran.line, "load resistance from the off instance is not plausible");
    }

    // capacitances from the two ac read-outs
    auto capacitance = [&](const SweepBlock& block, int k, const std::string& tag, double sign) {
        const std::string id = std::to_string(k);
        const std::size_t cp = block.column("i(v" + tag + id + "p)", file), cn = block.column("i(v" + tag + id + "n)", file);
        const std::size_t cf = block.column("frequency", file);
        if (cp + 1 >= block.names.size() || block.names[cp + 1] != block.names[cp] || cn + 1 >= block.names.size()
            || block.names[cn + 1] != block.names[cn])
            bad_input(file, block.line, "block " + block.kind + " lacks the imaginary parts");
        const auto& row = block.rows.front();
        const double omega = 2.0 * M_PI * row[cf];
        return (row[cp + 1] + sign * row[cn + 1]) / omega;
    };

    auto build = [&](bool is_track, std::vector<double>& residual) {
        LatchBranch branch;
        const std::vector<std::size_t>& steer = is_track ? on_vin : on_vd;
        for (int k = 0; k < levels; ++k) {
            const Instance& x = is_track ? track[k] : regen[k];
            const std::string tag = is_track || k == 0 ? "t" : "r";
            LatchLevel level;
            level.gate = gates[k];
            level.cd = capacitance(sweep.diff, k, tag, -1.0);
            level.cc = capacitance(sweep.common, k, tag, 1.0);
            if (!(level.cd > 0.0 && level.cc > 0.0))
                bad_input(file, sweep.diff.line, "node capacitance is not positive at level " + std::to_string(k));

            std::vector<Point> points, sums, sums_vc;
            std::vector<double> vds;
            for (std::size_t r : steer) {
                const double coordinate = is_track ? vin_of(r) : vd_of(r);
                points.push_back({coordinate, diff(r, x)});
                vds.push_back(vd_of(r));
                sums.push_back({coordinate, sum(r, x)});
            }
            for (std::size_t r : on_vc) sums_vc.push_back({vc_of(r), sum(r, x)});

            if (k > 0) {
                const SoftFit fit = fit_soft(points, vds, !is_track);
                level.amplitude = fit.amplitude;
                level.width = fit.width;
                level.knee = fit.knee;
                level.gds = fit.gds;
                residual.push_back(std::sqrt(fit.sse / points.size()));
                if (is_track) {
                    // output conductance of the track pair from the vd ramp
                    double vv = 0.0, yv = 0.0;
                    for (std::size_t r : on_vd) {
                        const double vd = vd_of(r);
                        vv += vd * vd;
                        yv += vd * diff(r, x);
                    }
                    level.gds = yv / vv;
                }
            } else {
                residual.push_back(0.0);
            }
            std::vector<double> axis;
            merge(sums, axis, level.sum_x);
            if (k == 0) branch.x_axis = axis;
            else if (axis != branch.x_axis) bad_input(file, tran.line, "ramp rows differ between instances");
            merge(sums_vc, axis, level.sum_vc);
            if (p.vc_axis.empty()) p.vc_axis = axis;
            else if (axis != p.vc_axis) bad_input(file, tran.line, "ramp rows differ between instances");
            branch.levels.push_back(level);
        }
        return branch;
    };

    LatchFit result;
    p.track = build(true, result.track_residual);
    p.regen = build(false, result.regen_residual);

    // response, clock sense, polarity and fit quality
    for (bool is_track : {true, false}) {
        const LatchBranch& branch = is_track ? p.track : p.regen;
        const std::vector<double>& residual = is_track ? result.track_residual : result.regen_residual;
        const std::string what = is_track ? "track" : "regeneration";
        const double top = branch.levels.back().amplitude;
        std::vector<double> drawn;
        double most = 0.0, largest = 0.0;
        for (const LatchLevel& level : branch.levels) {
            drawn.push_back(interpolate(p.vc_axis, level.sum_vc, p.vc_nominal));
            most = std::max(most, std::fabs(drawn.back()));
            largest = std::max(largest, std::fabs(level.amplitude));
        }
        for (int k = 1; k < levels; ++k)
            if (drawn[k] < drawn[k - 1] - 0.02 * most)
                bad_input(file, tran.line, what + " current falls as its clock rises (level " + std::to_string(k)
                                              + "): ckt and ckr swapped or inverted");
        if (!(drawn.back() > 1e-6)) bad_input(file, tran.line, what + " switch draws no current at the top level");
        if (!(largest > 1e-6))
            bad_input(file, tran.line, what + " pair does not steer with " + (is_track ? "vin" : "vd")
                                          + ": ckt and ckr may be swapped");
        if (top < 0.0)
            bad_input(file, tran.line, is_track ? "track pair output polarity is inverted (outp must rise with inp)"
                                                : "regeneration pair gives negative feedback");
        for (int k = 0; k < levels; ++k) {
            const double relative = residual[k] / top;
            if (branch.levels[k].amplitude > 0.05 * top && relative > 0.05)
                bad_input(file, tran.line, what + " fit at level " + std::to_string(k) + " misses by "
                                              + std::to_string(100.0 * relative) + " % rms");
        }
    }
    for (auto* residual : {&result.track_residual, &result.regen_residual}) {
        const double top = (residual == &result.track_residual ? p.track : p.regen).levels.back().amplitude;
        for (double& r : *residual) r /= top;
    }
    fit_lags(sweep, p, result);
    result.params = std::move(p);
    return result;
}

void write_synthetic_sweep(std::ostream& out, const LatchParams& truth, const SweepPlan& plan)
{
    check_plan(plan);
    const int levels = plan.levels;
    if (static_cast<int>(truth.track.levels.size()) != levels)
        fail(__LINE__, "synthetic latch must have the plan's gate levels");
    const auto walk = waypoints(plan);
    const double vdd = truth.vdd, r = truth.r;

    out << std::setprecision(9) << std::scientific;
    out << "latch_sweep 1\nlevels " << levels << "\nblock tran\n time v(inp) v(inn) v(opp) v(opn) v(vdd)";
    for (int k = 0; k < levels; ++k) out << " v(ckt" << k << ") i(vt" << k << "p) i(vt" << k << "n)";
    for (int k = 1; k < levels; ++k) out << " v(ckr" << k << ") i(vr" << k << "p) i(vr" << k << "n)";
    out << '\n';

    const int rows = plan.points * static_cast<int>(walk.size() - 1);
    for (int row = 0; row <= rows; ++row) {
        const int segment = std::min(row / plan.points, static_cast<int>(walk.size()) - 2);
        const double w = double(row - segment * plan.points) / plan.points;
        double at[3];
        for (int c = 0; c < 3; ++c) at[c] = walk[segment][c] + w * (walk[segment + 1][c] - walk[segment][c]);
        const double vin = at[0], vd = at[1], vc = vdd - at[2];
        const double vp = vc + 0.5 * vd, vn = vc - 0.5 * vd;
        out << plan.ramp_time * row / plan.points << ' ' << plan.vcm_in + 0.5 * vin << ' ' << plan.vcm_in - 0.5 * vin
            << ' ' << vp << ' ' << vn << ' ' << vdd;
        // pin current: device current less the load's (vdd - v) / R
        auto pins = [&](int track_level, int regen_level) {
            const double diff = level_diff(truth, truth.track, track_level, vin, vd, vc)
                + level_diff(truth, truth.regen, regen_level, vd, vd, vc);
            const double total = level_sum(truth, truth.track, track_level, vin, vc)
                + level_sum(truth, truth.regen, regen_level, vd, vc);
            out << ' ' << 0.5 * (total + diff) - (vdd - vp) / r << ' ' << 0.5 * (total - diff) - (vdd - vn) / r;
        };
        for (int k = 0; k < levels; ++k) {
            out << ' ' << truth.track.levels[k].gate;
            pins(k, 0);
        }
        for (int k = 1; k < levels; ++k) {
            out << ' ' << truth.regen.levels[k].gate;
            pins(0, k);
        }
        out << '\n';
    }

    // ac: i_p - i_n = G + j w C_d, i_p + i_n = G + j w C_c
    const double omega = 2.0 * M_PI * plan.frequency;
    for (const char* kind : {"diff", "common"}) {
        const bool differential = std::string(kind) == "diff";
        out << "block " << kind << "\n frequency";
        for (int k = 0; k < levels; ++k) out << " i(vt" << k << "p) i(vt" << k << "p) i(vt" << k << "n) i(vt" << k << "n)";
        for (int k = 1; k < levels; ++k) out << " i(vr" << k << "p) i(vr" << k << "p) i(vr" << k << "n) i(vr" << k << "n)";
        out << '\n' << plan.frequency;
        auto pins = [&](double c) {
            const double g = 1.0 / r, half = 0.5 * omega * c;
            if (differential) out << ' ' << 0.5 * g << ' ' << half << ' ' << -0.5 * g << ' ' << -half;
            else out << ' ' << 0.5 * g << ' ' << half << ' ' << 0.5 * g << ' ' << half;
        };
        for (int k = 0; k < levels; ++k) pins(differential ? truth.track.levels[k].cd : truth.track.levels[k].cc);
        for (int k = 1; k < levels; ++k) pins(differential ? truth.regen.levels[k].cd : truth.regen.levels[k].cc);
        out << '\n';
    }

    // edge: the noise-free node voltages, with the clocks as the sources drive them
    const LatchModel model(truth);
    const ClockEdge clock{plan.edge_slew, vdd};
    const double crossing = plan.edge_start + 0.5 * clock.ramp();
    std::vector<double> times, relative, vd, vc;
    for (int row = 0; row * plan.edge_step <= plan.edge_stop + 1e-18; ++row) {
        times.push_back(row * plan.edge_step);
        relative.push_back(times.back() - crossing);
    }
    model.trajectory(plan.edge_vin, plan.edge_slew, 0.0, relative, vd, vc);
    out << "block edge\n time v(inp) v(inn) v(ckt) v(ckr) v(ep) v(en)\n";
    for (std::size_t i = 0; i < times.size(); ++i)
        out << times[i] << ' ' << plan.vcm_in + 0.5 * plan.edge_vin << ' ' << plan.vcm_in - 0.5 * plan.edge_vin << ' '
            << clock.ckt(relative[i]) << ' ' << clock.ckr(relative[i]) << ' ' << vc[i] + 0.5 * vd[i] << ' '
            << vc[i] - 0.5 * vd[i] << '\n';
}

LatchTable build_latch_tables(const SweepFile& sweep, const LatchAssumptions& assumptions)
{
    const LatchModel model(fit_latch(sweep).params, assumptions);
    return LatchTable::build(model, TableAxes::standard(assumptions.noise_in));
}

}  // namespace jelvar
