#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>

#include "Vwurrel_dig.h"
#include "verilated.h"

#include "lane.h"
#include "model_table.h"
#include "wurrel_fw.h"

namespace {

constexpr double kClk1g5Hz = 1.5e9;
constexpr uint32_t kCyclesPast100us = 37500;   // clk_word cycles
constexpr int kResetCycles = 16;
constexpr int kMaxWaitStates = 16;
constexpr uint64_t kShareCycles = 32768;       // clk_1g5 cycles at the final codes for err_share

[[noreturn]] void usage_error(const std::string &message) {
    std::fprintf(stderr, "wurrel_train: %s\n", message.c_str());
    std::fprintf(stderr, "usage: wurrel_train --table FILE [--seed N] [--trace FILE.csv]\n");
    std::exit(2);
}

class Harness {
public:
    Harness(const ModelTable &table, uint64_t seed, FILE *trace);
    ~Harness();

    void reset();
    uint32_t access(uint32_t address, bool write, uint32_t value);
    void measure_share();
    void report(const wurrel_limits &limits, const wurrel_result &result);

    uint64_t cycle_cap = 0;

private:
    const ModelTable &table_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vwurrel_dig> top_;
    Lane lane_;
    FILE *trace_;

    uint64_t cycles_ = 0;
    bool capped_ = false;
    bool word_rose_ = false;
    uint32_t prdata_at_edge_ = 0;
    bool pready_at_edge_ = false;

    // monitors
    bool started_ = false;
    uint64_t start_cycle_ = 0;
    bool last_cal_ = false;
    int cal_passes_ = 0;
    int cal_boost_[2] = {-1, -1};     // boost code at the start of each calibration pass
    int lms_level_ = -1;              // level code when the second pass starts
    uint64_t cal_bits_live_ = 0;      // decided under cal while the partner still sends
    int steps_while_idle_ = 0;        // LMS steps taken with the partner idle
    bool converged_seen_ = false;
    int cal_at_converged_ = -1;
    int idle_at_converged_ = -1;
    Codes last_codes_;
    bool traced_ = false;

    // err share at the final codes
    uint64_t ones_ = 0;
    uint64_t err_ones_ = 0;
    bool counting_ = false;

    Codes codes() const;
    int ideal_trim(int slicer, unsigned boost) const;
    void cycle();
    void to_word_edge();
    void monitor(const Codes &now);
};

Harness::Harness(const ModelTable &table, uint64_t seed, FILE *trace)
    : table_(table), context_(new VerilatedContext), lane_(table, seed), trace_(trace) {
    top_.reset(new Vwurrel_dig(context_.get(), "wurrel_dig"));
    top_->clk_1g5_i = 0;
    top_->rst_ni = 1;
    top_->d_i = 0;
    top_->err_i = 0;
    top_->psel_i = 0;
    top_->penable_i = 0;
    top_->pwrite_i = 0;
    top_->paddr_i = 0;
    top_->pwdata_i = 0;
    top_->eval();
}

Harness::~Harness() { top_->final(); }

// The trim that best cancels the path offset at a boost code, against level code 0 for the
// error slicer, as calibration sees it.
int Harness::ideal_trim(int slicer, unsigned boost) const {
    double target = slicer == 2 ? table_.level[0] : 0.0;
    int best = 0;
    double nearest = 1e9;
    for (int s = -31; s <= 31; ++s) {
        double distance = std::fabs(table_.offset[slicer][boost & 0xF] + table_.trim[slicer][s + 31] - target);
        if (distance < nearest) {
            nearest = distance;
            best = s;
        }
    }
    return best;
}

Codes Harness::codes() const {
    Codes now;
    now.boost = top_->b_o & 0xF;
    now.tap = top_->t_o & 0x3F;
    now.level = top_->l_o & 0x3F;
    now.trim[0] = trim_from_code(top_->re_o);
    now.trim[1] = trim_from_code(top_->ro_o);
    now.trim[2] = trim_from_code(top_->rx_o);
    now.cal = top_->cal_o;
    now.idle_request = top_->idle_req_o;
    return now;
}

void Harness::monitor(const Codes &now) {
    if (!started_)
        return;
    if (now.cal && !last_cal_) {
        if (cal_passes_ < 2)
            cal_boost_[cal_passes_] = now.boost;
        // cal forces the level output to 0 on the same edge, so the LMS level is the one before
        if (cal_passes_ == 1)
            lms_level_ = last_codes_.level;
        ++cal_passes_;
    }
    // The level returns from 0 on the edge that releases cal, which is no LMS step.
    bool stepped = now.boost != last_codes_.boost || now.tap != last_codes_.tap || now.level != last_codes_.level;
    if (stepped && !now.cal && !last_cal_ && lane_.partner_idle())
        ++steps_while_idle_;
    last_cal_ = now.cal;
    if (trace_ && (!traced_ || !(now == last_codes_))) {
        std::fprintf(trace_, "%.4f,%d,%d,%d,%d,%d,%d,%d,%d\n", (cycles_ - start_cycle_) / kClk1g5Hz * 1e6,
                     now.boost, now.tap, now.level, now.trim[0], now.trim[1], now.trim[2], now.cal ? 1 : 0,
                     now.idle_request ? 1 : 0);
        traced_ = true;
    }
    last_codes_ = now;
}

// One period of clk_1g5: eight bits and err from the lane, then the rising and falling edge.
// The bus samples on the clk_word edge, so prdata and pready are taken just before each edge.
void Harness::cycle() {
    Codes now = codes();
    monitor(now);
    Capture capture = lane_.capture(now);
    if (started_ && now.cal && !lane_.partner_idle())
        cal_bits_live_ += 8;
    top_->d_i = capture.d;
    top_->err_i = capture.err;
    if (counting_ && (capture.d & 1)) {
        ++ones_;
        err_ones_ += capture.err;
    }

    word_rose_ = false;
    for (int level = 1; level >= 0; --level) {
        uint32_t prdata = top_->prdata_o;
        bool pready = top_->pready_o;
        bool word = top_->clk_word_o;
        top_->clk_1g5_i = level;
        context_->timeInc(1);
        top_->eval();
        if (!word && top_->clk_word_o) {
            word_rose_ = true;
            prdata_at_edge_ = prdata;
            pready_at_edge_ = pready;
        }
    }
    ++cycles_;
    if (cycles_ >= cycle_cap && cycle_cap)
        capped_ = true;
}

void Harness::to_word_edge() {
    do {
        cycle();
    } while (!word_rose_ && !capped_);
}

void Harness::reset() {
    top_->rst_ni = 0;
    for (int count = 0; count < kResetCycles; ++count)
        cycle();
    top_->rst_ni = 1;
    for (int count = 0; count < 2 * kResetCycles; ++count)
        cycle();
    to_word_edge();
}

// One APB transfer: a setup cycle, then access cycles until pready.
uint32_t Harness::access(uint32_t address, bool write, uint32_t value) {
    if (capped_)
        return 0;
    top_->psel_i = 1;
    top_->penable_i = 0;
    top_->pwrite_i = write;
    top_->paddr_i = address & 0xFF;
    top_->pwdata_i = write ? value : 0;
    to_word_edge();
    top_->penable_i = 1;
    int waits = 0;
    do {
        to_word_edge();
    } while (!pready_at_edge_ && ++waits < kMaxWaitStates && !capped_);
    uint32_t data = prdata_at_edge_;
    if (!pready_at_edge_ && !capped_) {
        std::fprintf(stderr, "wurrel_train: pready stayed low for %d cycles at address 0x%02X\n", kMaxWaitStates,
                     address);
        std::exit(3);
    }
    top_->psel_i = 0;
    top_->penable_i = 0;
    top_->pwrite_i = 0;

    if (write && address == WURREL_CTRL && (value & WURREL_CTRL_START) && !started_) {
        started_ = true;
        start_cycle_ = cycles_;
        monitor(codes());
    }
    if (!write && address == WURREL_STATUS && (data & WURREL_STATUS_CONVERGED) && !converged_seen_) {
        converged_seen_ = true;
        cal_at_converged_ = top_->cal_o;
        idle_at_converged_ = top_->idle_req_o;
    }
    return data;
}

void Harness::measure_share() {
    if (capped_)
        return;
    if (trace_)
        monitor(codes());
    started_ = false;
    counting_ = true;
    for (uint64_t count = 0; count < kShareCycles; ++count)
        cycle();
    counting_ = false;
}

void Harness::report(const wurrel_limits &limits, const wurrel_result &result) {
    const double cycle_us = 1e6 / WURREL_CLK_WORD_HZ;
    double timer_us = result.timer * cycle_us;
    bool failed = !result.converged || result.cal_timeout || result.lms_timeout || result.poll_timeout || capped_;
    double training_us = timer_us;
    if (failed) {
        // A failed training reads no faster than the time-out that ended it.
        double bound = 0.0;
        if (result.cal_timeout)
            bound = std::max(bound, limits.cal_cycles * cycle_us);
        if (result.lms_timeout)
            bound = std::max(bound, limits.lms_cycles * cycle_us);
        if (bound == 0.0)
            bound = wurrel_training_budget(&limits) * cycle_us;
        training_us = std::max(training_us, bound);
    }

    Codes final_codes = codes();
    int mismatches = 0;
    if (!capped_) {
        mismatches += final_codes.boost != (int)result.boost;
        mismatches += final_codes.tap != (int)result.tap;
        mismatches += final_codes.level != (int)result.level;
        mismatches += final_codes.trim[0] != result.trim_even;
        mismatches += final_codes.trim[1] != result.trim_odd;
        mismatches += final_codes.trim[2] != result.trim_error;
    }

    std::printf("corner = %s\n", table_.corner.c_str());
    std::printf("noise_sigma_mv = %.4g\n", table_.noise_sigma * 1e3);
    std::printf("converged = %d\n", result.converged);
    std::printf("cal_timeout = %d\n", result.cal_timeout);
    std::printf("lms_timeout = %d\n", result.lms_timeout);
    std::printf("poll_timeout = %d\n", result.poll_timeout);
    std::printf("cycle_cap_hit = %d\n", capped_ ? 1 : 0);
    std::printf("cal_timeout_even = %u\n", result.cal_slicers & 1u);
    std::printf("cal_timeout_odd = %u\n", (result.cal_slicers >> 1) & 1u);
    std::printf("cal_timeout_error = %u\n", (result.cal_slicers >> 2) & 1u);
    std::printf("training_time_us = %.3f\n", training_us);
    std::printf("timer_cycles = %u\n", result.timer);
    std::printf("boost_code = %u\n", result.boost);
    std::printf("tap_code = %u\n", result.tap);
    std::printf("level_code = %u\n", result.level);
    std::printf("trim_even = %d\n", result.trim_even);
    std::printf("trim_odd = %d\n", result.trim_odd);
    std::printf("trim_error = %d\n", result.trim_error);
    int trims[kSlicers] = {result.trim_even, result.trim_odd, result.trim_error};
    for (int slicer = 0; slicer < kSlicers; ++slicer)
        std::printf("trim_%s_miss = %d\n", slicer_name(slicer), trims[slicer] - ideal_trim(slicer, result.boost));
    if (ones_ > 0)
        std::printf("err_share = %.4f\n", (double)err_ones_ / (double)ones_);
    else
        std::printf("err_share = nan\n");
    std::printf("cal_passes = %d\n", cal_passes_);
    std::printf("cal1_boost = %d\n", cal_boost_[0]);
    if (cal_boost_[1] < 0)
        std::printf("cal2_boost_miss = none\n");
    else
        std::printf("cal2_boost_miss = %d\n", cal_boost_[1] - (int)result.boost);
    if (lms_level_ < 0)
        std::printf("lms_level_code = none\n");
    else
        std::printf("lms_level_code = %d\n", lms_level_);
    std::printf("cal_at_converged = %d\n", cal_at_converged_);
    std::printf("cal_bits_live = %llu\n", (unsigned long long)cal_bits_live_);
    std::printf("steps_while_idle = %d\n", steps_while_idle_);
    std::printf("idle_at_converged = %d\n", idle_at_converged_);
    std::printf("readback_mismatches = %d\n", mismatches);
    std::printf("polls = %u\n", result.polls);
    std::printf("limit_loop = 0x%08X\n", result.loop);
    std::printf("bits_simulated = %llu\n", (unsigned long long)lane_.bits());
}

Harness *harness = nullptr;

}  // namespace

// REGISTER ACCESS LAYER
extern "C" uint32_t wurrel_read(uint32_t address) { return harness->access(address, false, 0); }

extern "C" void wurrel_write(uint32_t address, uint32_t value) { harness->access(address, true, value); }

int main(int argc, char **argv) {
    std::string table_path, trace_path;
    bool has_seed = false;
    uint64_t seed = 1;
    for (int index = 1; index < argc; ++index) {
        std::string option = argv[index];
        if (index + 1 >= argc)
            usage_error("option '" + option + "' needs a value");
        std::string value = argv[++index];
        if (option == "--table") {
            table_path = value;
        } else if (option == "--trace") {
            trace_path = value;
        } else if (option == "--seed") {
            char *end = nullptr;
            if (value.empty() || value[0] == '-')
                usage_error("--seed '" + value + "' is not a whole number");
            seed = std::strtoull(value.c_str(), &end, 0);
            if (*end != '\0')
                usage_error("--seed '" + value + "' is not a whole number");
            has_seed = true;
        } else {
            usage_error("unknown option '" + option + "'");
        }
    }
    if (table_path.empty())
        usage_error("no --table given");

    ModelTable table;
    try {
        table = read_table(table_path);
    } catch (const TableError &error) {
        usage_error(error.what());
    }
    if (!has_seed)
        seed = table.has_seed ? table.seed : 1;

    // LIMITS
    wurrel_limits limits;
    wurrel_default_limits(&limits);
    for (const auto &entry : table.limits) {
        if (entry.first == "cal")
            limits.cal_cycles = entry.second;
        else if (entry.first == "lms")
            limits.lms_cycles = entry.second;
        else if (entry.first == "wait_idle")
            limits.idle_wait_cycles = entry.second;
        else if (entry.first == "wait_resume")
            limits.resume_wait_cycles = entry.second;
        else if (entry.first == "loop")
            limits.loop = entry.second;
        else if (entry.first == "polls")
            limits.max_polls = entry.second;
    }
    if (limits.cal_cycles <= kCyclesPast100us || limits.lms_cycles <= kCyclesPast100us)
        usage_error(table_path + ": the cal and lms time-outs must lie past 100 us (" +
                    std::to_string(kCyclesPast100us) + " clk_word cycles)");
    if (limits.cal_cycles > WURREL_LIMIT_MASK || limits.lms_cycles > WURREL_LIMIT_MASK ||
        limits.idle_wait_cycles > WURREL_WAIT_MASK || limits.resume_wait_cycles > WURREL_WAIT_MASK)
        usage_error(table_path + ": a limit does not fit its register field");

    FILE *trace = nullptr;
    if (!trace_path.empty()) {
        trace = std::fopen(trace_path.c_str(), "w");
        if (!trace)
            usage_error("cannot write " + trace_path);
        std::fprintf(trace, "time_us,boost,tap,level,trim_even,trim_odd,trim_error,cal,idle_req\n");
    }

    // TRAINING
    Harness bench(table, seed, trace);
    harness = &bench;
    // Backstop only: the firmware's poll bound ends a training that never sets done.
    bench.cycle_cap = 4 * (4 * (uint64_t)wurrel_poll_bound(&limits) + 20000);
    bench.reset();
    wurrel_result result;
    std::memset(&result, 0, sizeof result);
    wurrel_run_training(&limits, &result);
    bench.measure_share();

    std::printf("seed = %llu\n", (unsigned long long)seed);
    bench.report(limits, result);
    if (trace && std::fclose(trace) != 0) {
        std::fprintf(stderr, "wurrel_train: writing %s failed\n", trace_path.c_str());
        return 2;
    }
    return 0;
}
