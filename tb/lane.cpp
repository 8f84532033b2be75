#include "lane.h"

#include <cmath>
#include <cstring>

namespace {

constexpr size_t kSymbolBuffer = 8192;

uint64_t splitmix(uint64_t &state) {
    uint64_t z = (state += 0x9E3779B97F4A7C15ull);
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
    return z ^ (z >> 31);
}

uint64_t rotate(uint64_t value, int count) { return (value << count) | (value >> (64 - count)); }

}  // namespace

bool Codes::operator==(const Codes &other) const {
    return boost == other.boost && tap == other.tap && level == other.level && trim[0] == other.trim[0] &&
           trim[1] == other.trim[1] && trim[2] == other.trim[2] && cal == other.cal &&
           idle_request == other.idle_request;
}

int trim_from_code(unsigned code) {
    int magnitude = (int)(code & 0x3F);
    return (code & 0x40) ? -magnitude : magnitude;
}

// PRBS-7, x^7 + x^6 + 1, as model/measure.py generates it
int Prbs7::next() {
    int bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
    state_ = ((state_ << 1) | (unsigned)bit) & 0x7F;
    return bit;
}

// xoshiro256** and Box-Muller, so a seed gives the same noise with any compiler
Gaussian::Gaussian(uint64_t seed) {
    for (uint64_t &word : state_)
        word = splitmix(seed);
}

uint64_t Gaussian::raw() {
    uint64_t result = rotate(state_[1] * 5, 7) * 9;
    uint64_t shifted = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= shifted;
    state_[3] = rotate(state_[3], 45);
    return result;
}

double Gaussian::next() {
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }
    double uniform1 = ((raw() >> 11) + 1.0) * 0x1.0p-53;   // (0, 1]
    double uniform2 = (raw() >> 11) * 0x1.0p-53;
    double radius = std::sqrt(-2.0 * std::log(uniform1));
    spare_ = radius * std::sin(2.0 * M_PI * uniform2);
    spare_ready_ = true;
    return radius * std::cos(2.0 * M_PI * uniform2);
}

Lane::Lane(const ModelTable &table, uint64_t seed)
    : table_(table),
      width_(table.before + table.after + 1),
      victim_prbs_(table.victim_seed),
      aggressor_prbs_{Prbs7(table.aggressor_seed[0]), Prbs7(table.aggressor_seed[1])},
      noise_(seed) {
    for (int code = 0; code < kBoostCodes; ++code) {
        victim_[code].assign(table.victim[code].rbegin(), table.victim[code].rend());
        for (int which = 0; which < 2; ++which)
            aggressor_[which][code].assign(table.aggressor[which][code].rbegin(), table.aggressor[which][code].rend());
    }

    // The window holds bits -after .. +before; the line is quiet before bit 0.
    for (auto &buffer : symbols_)
        buffer.assign(kSymbolBuffer + width_, 0.0);
    for (int index = table.after; index < width_; ++index) {
        uint64_t bit = (uint64_t)(index - table.after);
        for (int source = 0; source < 3; ++source)
            symbols_[source][index] = symbol(source, bit);
    }
}

double Lane::symbol(int source, uint64_t bit) {
    if (source > 0)
        return aggressor_prbs_[source - 1].next() ? 1.0 : -1.0;
    while (!partner_events_.empty() && partner_events_.front().first <= bit) {
        partner_idle_ = partner_events_.front().second;
        partner_events_.pop_front();
    }
    // The partner's pattern generator runs on while its output is idle, so the victim keeps
    // the alignment with the aggressors that the table's seeds give.
    double sent = victim_prbs_.next() ? 1.0 : -1.0;
    return partner_idle_ ? 0.0 : sent;
}

void Lane::advance() {
    ++start_;
    if (start_ + width_ > symbols_[0].size()) {
        for (auto &buffer : symbols_)
            std::memmove(buffer.data(), buffer.data() + start_, (width_ - 1) * sizeof(double));
        start_ = 0;
    }
    uint64_t newest = bit_ + 1 + table_.before;
    for (int source = 0; source < 3; ++source)
        symbols_[source][start_ + width_ - 1] = symbol(source, newest);
}

// Summer output for the bit in the middle of the window, before the tap, offsets and noise.
double Lane::summer(int code, bool cal) {
    const double *victim = victim_[code].data();
    const double *first = aggressor_[0][code].data();
    const double *second = aggressor_[1][code].data();
    const double *a = symbols_[0].data() + start_;
    const double *x1 = symbols_[1].data() + start_;
    const double *x2 = symbols_[2].data() + start_;
    double sum = 0.0;
    for (int index = 0; index < width_; ++index)
        sum += victim[index] * a[index] + first[index] * x1[index] + second[index] * x2[index];
    return cal ? table_.cal_leak * sum : sum;
}

Capture Lane::capture(const Codes &codes) {
    Codes each[kCaptureBits];
    for (Codes &bit : each)
        bit = codes;
    return capture(each, codes.idle_request);
}

Capture Lane::capture(const Codes (&codes)[kCaptureBits], bool idle_request) {
    // LINK PARTNER
    if (idle_request != request_) {
        request_ = idle_request;
        uint64_t when = bit_ + (request_ ? table_.partner_idle_delay : table_.partner_resume_delay);
        if (!partner_events_.empty() && when < partner_events_.back().first)
            when = partner_events_.back().first;
        partner_events_.emplace_back(when, request_);
    }

    // EIGHT BITS
    // The tap is the opposite latch's, which still moves from d(n-3) toward d(n-1) at t*.
    Capture result;
    const double sigma = table_.noise_mv * 1e-3;
    const double settled = table_.tap_settled;
    for (int position = 0; position < kCaptureBits; ++position) {
        const Codes &now = codes[position];
        int slicer = position & 1;   // even slicer on d[0], d[2], ...
        double tap = now.cal ? 0.0 : table_.tap[now.tap];
        double feedback = settled * decisions_[0] + (1.0 - settled) * decisions_[2];
        double y = summer(now.boost, now.cal) - tap * feedback;
        double z = y + table_.offset[slicer][now.boost] + table_.trim[slicer][now.trim[slicer] + kTrimRange] +
                   sigma * noise_.next();
        int decided = z > 0.0 ? 1 : 0;
        result.d |= (uint8_t)(decided << position);
        if (now.cal && symbols_[0][start_ + table_.after] != 0.0)
            ++result.live_cal_bits;

        // The error slicer sits on the even summer and samples the bit on d[0].
        if (position == 0) {
            double e = y + table_.offset[2][now.boost] + table_.trim[2][now.trim[2] + kTrimRange] +
                       sigma * noise_.next();
            result.err = e > table_.level[now.level] ? 1 : 0;
        }

        decisions_[2] = decisions_[1];
        decisions_[1] = decisions_[0];
        decisions_[0] = decided ? 1 : -1;
        advance();
        ++bit_;
    }
    return result;
}
