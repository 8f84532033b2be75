#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <string>

#include "Vwurrel_dig___024root.h"

#include "dig.h"
#include "lane.h"
#include "model_table.h"
#include "wurrel_fw.h"

namespace {

constexpr double kClk1g5Hz = 1.5e9;
constexpr uint32_t kCyclesPast100us = 37500;   // clk_word cycles
constexpr int kResetCycles = 16;
constexpr int kMaxWaitStates = 16;
constexpr uint64_t kShareCycles = 32768;       // clk_1g5 cycles at the final codes for err_share
constexpr int kWordCaptures = 4;

// A word that the loops or the calibration take at a rising edge of clk_word holds the captures
// presented at the 10th to 7th rising edges of clk_1g5 before it: four into the capture
// register, the hold register on the last of them, the word register two edges later, taken one
// word after. Its counts are integrated one word later still, and the logic takes no word on
// the edge of a code step, so the codes held at the taking edge are the ones it is judged by.
constexpr int kWordAge = 10;
constexpr int kHistory = 16;

struct Presented {
    Capture capture;
    Codes codes[kCaptureBits];   // under which each bit was decided
};

[[noreturn]] void usage_error(const std::string &message) {
    std::fprintf(stderr, "wurrel_train: %s\n", message.c_str());
    std::fprintf(stderr, "usage: wurrel_train --table FILE [--seed N] [--trace FILE.csv]\n");
    std::exit(2);
}

class Harness {
public:
    Harness(const ModelTable &table, uint64_t seed, FILE *trace);

    void reset();
    uint32_t access(uint32_t address, bool write, uint32_t value);
    void measure_share();
    void report(const wurrel_limits &limits, const wurrel_result &result);

    uint64_t cycle_cap = 0;

private:
    const ModelTable &table_;
    Dig dig_;
    Vwurrel_dig &top_;
    Lane lane_;
    FILE *trace_;

    bool capped_ = false;
    bool word_rose_ = false;

    // LANE LATENCY
    int decision_delay_ = 0;                           // clk_1g5 periods
    int code_delay_ = 0;                               // UI
    std::deque<std::pair<uint64_t, Codes>> code_events_;
    Codes applied_;
    Codes requested_;
    std::deque<Presented> in_flight_;
    std::array<Presented, kHistory> presented_;

    // monitors
    bool started_ = false;
    uint64_t start_cycle_ = 0;
    bool last_cal_ = false;
    bool last_idle_ = false;
    bool pass_has_cal_ = false;
    int cal_passes_ = 0;
    int cal_runs_ = 0;
    int cal_boost_[2] = {-1, -1};     // boost code at the first calibration of each pass
    int trim_boost_ = -1;             // boost code of the latest pass
    int lms_level_ = -1;              // level code when the second pass starts
    uint64_t run_live_ = 0;           // live bits under cal in this calibration
    uint64_t kept_live_ = 0;          // the same, of the pass's last calibration
    uint64_t cal_bits_live_ = 0;      // summed over the passes
    int steps_while_idle_ = 0;        // LMS steps taken with the partner idle
    bool converged_seen_ = false;
    int cal_at_converged_ = -1;
    int idle_at_converged_ = -1;
    Codes last_codes_;
    bool traced_ = false;
    uint64_t polls_ = 0;
    int last_step_ = -1;              // step field of the last status read
    int poke_step_ = -1;
    int restarts_ = 0;
    uint64_t stale_words_ = 0;        // integrated words with a bit decided under other codes
    uint64_t word_mismatches_ = 0;    // words unlike the captures presented for them

    // err share at the final codes
    uint64_t ones_ = 0;
    uint64_t err_ones_ = 0;
    bool counting_ = false;

    Codes codes() const;
    Codes current() const;
    int ideal_trim(int slicer, unsigned boost) const;
    void cycle();
    void to_word_edge();
    void monitor(const Codes &now);
    void restart_monitors();
    void check_word(const Codes &current, bool lms, bool level, bool cal);
};

Harness::Harness(const ModelTable &table, uint64_t seed, FILE *trace)
    : table_(table), top_(dig_.top()), lane_(table, seed), trace_(trace) {
    decision_delay_ = (int)std::ceil(std::max(0.0, table.decision_latency_ui - 1.0) / kCaptureBits);
    code_delay_ = (int)std::ceil(table.code_latency_ui);
    for (int count = 0; count < decision_delay_; ++count)
        in_flight_.push_back(Presented());
}

// The trim that best cancels the path offset at a boost code, against level code 0 for the
// error slicer, as calibration sees it.
int Harness::ideal_trim(int slicer, unsigned boost) const {
    double target = slicer == 2 ? table_.level[0] : 0.0;
    int best = 0;
    double nearest = 1e9;
    for (int s = -kTrimRange; s <= kTrimRange; ++s) {
        double distance = std::fabs(table_.offset[slicer][boost & 0xF] + table_.trim[slicer][s + kTrimRange] - target);
        if (distance < nearest) {
            nearest = distance;
            best = s;
        }
    }
    return best;
}

Codes Harness::codes() const {
    Codes now;
    now.boost = top_.b_o & 0xF;
    now.tap = top_.t_o & 0x3F;
    now.level = top_.l_o & 0x3F;
    now.trim[0] = trim_from_code(top_.re_o);
    now.trim[1] = trim_from_code(top_.ro_o);
    now.trim[2] = trim_from_code(top_.rx_o);
    now.cal = top_.cal_o;
    now.idle_request = top_.idle_req_o;
    return now;
}

// The codes that the loops and the calibration hold now, as the outputs will carry them one
// edge later. The trims inside are two's complement.
Codes Harness::current() const {
    const auto *root = top_.rootp;
    auto signed7 = [](unsigned value) { return (value & 0x40) ? (int)(value & 0x7F) - 128 : (int)(value & 0x7F); };
    Codes now;
    now.boost = root->wurrel_dig__DOT__boost & 0xF;
    now.tap = root->wurrel_dig__DOT__tap & 0x3F;
    now.level = root->wurrel_dig__DOT__level_out & 0x3F;
    now.trim[0] = signed7(root->wurrel_dig__DOT__trim_even);
    now.trim[1] = signed7(root->wurrel_dig__DOT__trim_odd);
    now.trim[2] = signed7(root->wurrel_dig__DOT__trim_error);
    now.cal = root->wurrel_dig__DOT__cal_run;
    return now;
}

void Harness::restart_monitors() {
    started_ = true;
    start_cycle_ = dig_.periods();
    last_cal_ = false;
    last_idle_ = false;
    pass_has_cal_ = false;
    cal_passes_ = 0;
    cal_runs_ = 0;
    cal_boost_[0] = cal_boost_[1] = -1;
    trim_boost_ = -1;
    lms_level_ = -1;
    run_live_ = kept_live_ = cal_bits_live_ = 0;
    steps_while_idle_ = 0;
    converged_seen_ = false;
    cal_at_converged_ = idle_at_converged_ = -1;
}

// A word integrated by a loop must hold only bits decided under the codes that loop holds:
// the tap and boost loops look at the boost, tap and trims, the level also at its own code,
// and calibration at everything.
void Harness::check_word(const Codes &now, bool lms, bool level, bool cal) {
    uint64_t period = dig_.periods() - 1;
    if (period < (uint64_t)kWordAge)
        return;
    uint32_t expected = 0;
    bool stale = false;
    for (int index = 0; index < kWordCaptures; ++index) {
        const Presented &part = presented_[(period - kWordAge + index) % kHistory];
        expected |= (uint32_t)part.capture.d << (8 * index);
        for (const Codes &bit : part.codes) {
            bool same = bit.boost == now.boost && bit.tap == now.tap && bit.trim[0] == now.trim[0] &&
                        bit.trim[1] == now.trim[1] && bit.trim[2] == now.trim[2] && bit.cal == now.cal;
            if (level || cal)
                same = same && bit.level == now.level;
            stale = stale || !same;
        }
    }
    word_mismatches_ += expected != dig_.edge().word;
    if (stale && (lms || level || cal))
        ++stale_words_;
}

void Harness::monitor(const Codes &now) {
    if (!started_)
        return;

    // A pass runs while the idle request is held: calibrations and idle checks in turn.
    if (now.idle_request && !last_idle_)
        pass_has_cal_ = false;
    if (now.cal && !last_cal_) {
        if (!pass_has_cal_) {
            if (cal_passes_ < 2)
                cal_boost_[cal_passes_] = now.boost;
            trim_boost_ = now.boost;
            // cal forces the level output to 0 on the same edge, so the LMS level is the one before
            if (cal_passes_ == 1)
                lms_level_ = last_codes_.level;
            ++cal_passes_;
            pass_has_cal_ = true;
        }
        ++cal_runs_;
        run_live_ = 0;
    }
    if (!now.cal && last_cal_)
        kept_live_ = run_live_;
    if (!now.idle_request && last_idle_) {
        cal_bits_live_ += kept_live_;
        kept_live_ = 0;
    }

    // The level leaves its code under cal and the idle check, which is no LMS step.
    bool stepped = now.boost != last_codes_.boost || now.tap != last_codes_.tap || now.level != last_codes_.level;
    if (stepped && !now.idle_request && !last_idle_ && lane_.partner_idle())
        ++steps_while_idle_;
    last_cal_ = now.cal;
    last_idle_ = now.idle_request;
    if (trace_ && (!traced_ || !(now == last_codes_))) {
        std::fprintf(trace_, "%.4f,%d,%d,%d,%d,%d,%d,%d,%d\n", (dig_.periods() - start_cycle_) / kClk1g5Hz * 1e6,
                     now.boost, now.tap, now.level, now.trim[0], now.trim[1], now.trim[2], now.cal ? 1 : 0,
                     now.idle_request ? 1 : 0);
        traced_ = true;
    }
    last_codes_ = now;
}

// One period of clk_1g5. The codes at the outputs reach the blocks code_latency_ui later, eight
// bits are decided, and the capture reaches the logic decision_latency_ui after its newest bit.
// The bus samples on the clk_word edge, so prdata and pready are taken just before each edge.
void Harness::cycle() {
    Codes now = codes();
    monitor(now);

    // CODES AT THE BLOCKS
    uint64_t first = lane_.bits();
    if (code_events_.empty() ? !(now == requested_) : !(now == code_events_.back().second))
        code_events_.emplace_back(first + code_delay_, now);
    requested_ = now;
    Presented decided;
    for (int position = 0; position < kCaptureBits; ++position) {
        while (!code_events_.empty() && code_events_.front().first <= first + position) {
            applied_ = code_events_.front().second;
            code_events_.pop_front();
        }
        decided.codes[position] = applied_;
    }
    decided.capture = lane_.capture(decided.codes, now.idle_request);
    run_live_ += decided.capture.live_cal_bits;

    // DECISIONS AT THE LOGIC
    in_flight_.push_back(decided);
    Presented arriving = in_flight_.front();
    in_flight_.pop_front();
    if (counting_ && (arriving.capture.d & 1)) {
        ++ones_;
        err_ones_ += arriving.capture.err;
    }

    // EDGES
    const auto *root = top_.rootp;
    bool lms = root->wurrel_dig__DOT__u_lms__DOT__sample;
    bool level = root->wurrel_dig__DOT__u_lms__DOT__sample_level;
    bool cal = root->wurrel_dig__DOT__u_cal__DOT__counting;
    Codes held = current();
    presented_[dig_.periods() % kHistory] = arriving;
    word_rose_ = dig_.period(arriving.capture.d, arriving.capture.err);
    if (word_rose_ && started_)
        check_word(held, lms, level, cal);
    if (dig_.periods() >= cycle_cap && cycle_cap)
        capped_ = true;
}

void Harness::to_word_edge() {
    do {
        cycle();
    } while (!word_rose_ && !capped_);
}

void Harness::reset() {
    top_.rst_ni = 0;
    for (int count = 0; count < kResetCycles; ++count)
        cycle();
    top_.rst_ni = 1;
    for (int count = 0; count < 2 * kResetCycles; ++count)
        cycle();
    to_word_edge();
}

// One APB transfer: a setup cycle, then access cycles until pready. A case's poke is written
// just before its status poll.
uint32_t Harness::access(uint32_t address, bool write, uint32_t value) {
    if (capped_)
        return 0;
    if (!write && address == WURREL_STATUS && ++polls_ == table_.poke_poll && table_.has_poke) {
        poke_step_ = last_step_;
        access(table_.poke_address, true, table_.poke_value);
    }
    top_.psel_i = 1;
    top_.penable_i = 0;
    top_.pwrite_i = write;
    top_.paddr_i = address & 0xFF;
    top_.pwdata_i = write ? value : 0;
    to_word_edge();
    top_.penable_i = 1;
    int waits = 0;
    do {
        to_word_edge();
    } while (!dig_.edge().pready && ++waits < kMaxWaitStates && !capped_);
    uint32_t data = dig_.edge().prdata;
    if (!dig_.edge().pready && !capped_) {
        std::fprintf(stderr, "wurrel_train: pready stayed low for %d cycles at address 0x%02X\n", kMaxWaitStates,
                     address);
        std::exit(3);
    }
    top_.psel_i = 0;
    top_.penable_i = 0;
    top_.pwrite_i = 0;

    if (write && address == WURREL_CTRL && (value & WURREL_CTRL_START)) {
        restarts_ += started_;
        restart_monitors();
        monitor(codes());
    }
    if (!write && address == WURREL_STATUS) {
        last_step_ = (int)((data >> WURREL_STATUS_STEP_SHIFT) & WURREL_STATUS_STEP_MASK);
        if ((data & WURREL_STATUS_CONVERGED) && !converged_seen_) {
            converged_seen_ = true;
            cal_at_converged_ = top_.cal_o;
            idle_at_converged_ = top_.idle_req_o;
        }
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
    bool failed = !result.converged || result.cal_timeout || result.lms_timeout || result.stuck ||
                  result.poll_timeout || capped_;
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
    std::printf("noise_mv = %.4g\n", table_.noise_mv);
    std::printf("tap_settled = %.4g\n", table_.tap_settled);
    std::printf("decision_delay_cycles = %d\n", decision_delay_);
    std::printf("code_delay_ui = %d\n", code_delay_);
    std::printf("converged = %d\n", result.converged);
    std::printf("stuck = %d\n", result.stuck);
    std::printf("cal_timeout = %d\n", result.cal_timeout);
    std::printf("no_idle = %d\n", result.no_idle);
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
    // The trims are judged at the boost code of the pass that found them. A training that ends
    // stuck after one pass keeps trims found at boost 15 while the boost has moved on.
    int trims[kSlicers] = {result.trim_even, result.trim_odd, result.trim_error};
    int trim_boost = trim_boost_ < 0 ? (int)result.boost : trim_boost_;
    for (int slicer = 0; slicer < kSlicers; ++slicer)
        std::printf("trim_%s_miss = %d\n", slicer_name(slicer), trims[slicer] - ideal_trim(slicer, trim_boost));
    if (ones_ > 0)
        std::printf("err_share = %.4f\n", (double)err_ones_ / (double)ones_);
    else
        std::printf("err_share = nan\n");
    std::printf("cal_passes = %d\n", cal_passes_);
    std::printf("cal_runs = %d\n", cal_runs_);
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
    std::printf("stale_words = %llu\n", (unsigned long long)stale_words_);
    std::printf("word_mismatches = %llu\n", (unsigned long long)word_mismatches_);
    std::printf("restarts = %d\n", restarts_);
    if (table_.has_poke)
        std::printf("poke_step = %d\n", poke_step_);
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
