#include "logic_link.hpp"

#include <stdexcept>
#include <string>

#include "Vrx_logic.h"

namespace jelvar {

namespace {

constexpr int boost_register = 0x02;
constexpr int reset_cycles = 8;

}  // namespace

LogicLink::LogicLink(const LinkConfig& config, const LatchTable& table)
    : link_(config, table), logic_(std::make_unique<Vrx_logic>())
{
}

LogicLink::~LogicLink()
{
    logic_->final();
}

void LogicLink::clock(int edges)
{
    for (int edge = 0; edge < edges; ++edge) {
        logic_->clk2g = 1;
        logic_->eval();
        logic_->clk2g = 0;
        logic_->eval();
    }
}

void LogicLink::reset()
{
    logic_->rst_n = 0;
    logic_->reg_sel = 0;
    logic_->reg_write = 0;
    logic_->reg_addr = 0;
    logic_->reg_wdata = 0;
    logic_->da = 0;
    logic_->db = 0;
    logic_->clk2g = 0;
    logic_->eval();
    clock(reset_cycles);
    logic_->rst_n = 1;
    logic_->eval();
    cycles_ = 0;
    link_.set_codes(unpack_dac_codes(logic_->dac_code));
    link_.set_idle(logic_->cal_idle);
}

void LogicLink::cycle()
{
    const DemuxWords words = link_.cycle();
    logic_->da = words.da;
    logic_->db = words.db;
    clock(1);
    ++cycles_;

    // codes and idle act from the next symbol on
    link_.set_codes(unpack_dac_codes(logic_->dac_code));
    link_.set_idle(logic_->cal_idle);
}

// held over two clk2g cycles, so exactly one 1 GHz enable takes it
void LogicLink::write_register(int address, int data)
{
    logic_->reg_sel = 1;
    logic_->reg_write = 1;
    logic_->reg_addr = address;
    logic_->reg_wdata = data;
    cycle();
    cycle();
    logic_->reg_sel = 0;
    logic_->reg_write = 0;
}

bool LogicLink::done() const
{
    return logic_->train_done;
}

int LogicLink::status() const
{
    return logic_->train_status;
}

int LogicLink::boost() const
{
    return logic_->ctle_boost;
}

TrainingResult train_logic(const TrainingSetup& setup, const LatchTable& table, bool* rx_valid)
{
    if (setup.boost < 0 || std::size_t(setup.boost) >= setup.response.size() ||
        setup.response.size() != setup.compression.size())
        throw std::runtime_error("train_logic: boost " + std::to_string(setup.boost) +
                                 " has no response and compression");
    if (!(setup.cap_us > 0.0) || !(setup.trace_step_ns > 0.0))
        throw std::runtime_error("train_logic: cap and trace step must be positive");

    LinkConfig config = setup.link;
    config.response = setup.response[setup.boost];
    config.compression = setup.compression[setup.boost];
    LogicLink link(config, table);
    link.reset();

    // a few cycles for the reset synchroniser, then the boost
    for (int n = 0; n < 8; ++n)
        link.cycle();
    link.write_register(boost_register, setup.boost);
    if (link.boost() != setup.boost)
        throw std::runtime_error("train_logic: ctle_boost reads " + std::to_string(link.boost()) +
                                 " after writing " + std::to_string(setup.boost));

    TrainingResult result;
    const auto sample = [&] {
        result.trace.push_back({link.time_ns(), link.link().codes(), link.status()});
    };
    const std::uint64_t cap_cycles = std::uint64_t(setup.cap_us * 2e3);
    const std::uint64_t trace_cycles = std::max<std::uint64_t>(1, std::uint64_t(setup.trace_step_ns * 2.0));
    int status = link.status();
    sample();
    while (!link.done() && link.cycles() < cap_cycles) {
        link.cycle();
        if (link.status() != status || link.cycles() % trace_cycles == 0) {
            status = link.status();
            sample();
        }
    }
    sample();

    result.status = link.status();
    result.done = link.done();
    result.train_time_us = result.done && result.status == 1 ? 1e-3 * link.time_ns() : setup.cap_us;
    result.codes = link.link().codes();
    for (int s = 0; s < 6; ++s)
        result.trip_mv[s] = link.link().trip_mv(s);
    result.symbols = link.link().symbols();
    if (rx_valid)
        *rx_valid = link.logic().rx_valid;
    return result;
}

OffsetCalibration calibrate_offsets(const LinkConfig& config, const LatchTable& table, double cap_us)
{
    if (!(cap_us > 0.0))
        throw std::runtime_error("calibrate_offsets: the cap must be positive");
    LogicLink link(config, table);
    link.reset();
    if (!link.logic().cal_idle)
        throw std::runtime_error("calibrate_offsets: cal_idle is low after reset");

    OffsetCalibration result;
    const std::uint64_t cap_cycles = std::uint64_t(cap_us * 2e3);
    std::array<int, 6> codes = link.link().codes();
    while (link.logic().cal_idle && link.cycles() < cap_cycles) {
        codes = link.link().codes();
        link.cycle();
    }
    if (link.logic().cal_idle)
        throw std::runtime_error("calibrate_offsets: cal_idle still high after " +
                                 std::to_string(cap_us) + " us");
    result.status = link.status();
    result.calibrated = !link.done();
    result.time_us = 1e-3 * link.time_ns();
    result.codes = codes;
    return result;
}

}  // namespace jelvar
