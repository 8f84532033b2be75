#include "dig.h"

Dig::Dig() : context_(new VerilatedContext) {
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

Dig::~Dig() { top_->final(); }

bool Dig::period(uint8_t d, uint8_t err) {
    top_->d_i = d;
    top_->err_i = err;
    bool rose = false;
    for (int level = 1; level >= 0; --level) {
        WordEdge before{(uint32_t)top_->word_o, (uint8_t)(top_->word_err_o & 0xF), (uint32_t)top_->prdata_o,
                        (bool)top_->pready_o};
        bool word = top_->clk_word_o;
        top_->clk_1g5_i = level;
        context_->timeInc(1);
        top_->eval();
        if (!word && top_->clk_word_o) {
            rose = true;
            edge_ = before;
        }
    }
    ++periods_;
    return rose;
}

void Dig::reset(int low, int high) {
    top_->rst_ni = 0;
    for (int count = 0; count < low; ++count)
        period(0, 0);
    top_->rst_ni = 1;
    for (int count = 0; count < high; ++count)
        period(0, 0);
}
