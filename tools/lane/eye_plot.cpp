// Eye diagram as a PNG
#include "lane_common.hpp"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>

namespace {

const char* const usage =
    "usage: lane_eye_plot --table FILE --column NAME --sent FILE --from SECONDS --to SECONDS\n"
    "                     --delay SECONDS --title TEXT --out FILE.png\n";

enum Colour { background = 0, trace = 1, grid = 2, ink = 3 };

// 5 x 7 glyphs, one row a byte, most significant of five bits on the left
const std::map<char, std::array<unsigned char, 7>> font = {
    {'A', {14, 17, 17, 31, 17, 17, 17}}, {'B', {30, 17, 17, 30, 17, 17, 30}},
    {'C', {14, 17, 16, 16, 16, 17, 14}}, {'D', {28, 18, 17, 17, 17, 18, 28}},
    {'E', {31, 16, 16, 30, 16, 16, 31}}, {'F', {31, 16, 16, 30, 16, 16, 16}},
    {'G', {14, 17, 16, 23, 17, 17, 15}}, {'H', {17, 17, 17, 31, 17, 17, 17}},
    {'I', {14, 4, 4, 4, 4, 4, 14}},      {'J', {7, 2, 2, 2, 2, 18, 12}},
    {'K', {17, 18, 20, 24, 20, 18, 17}}, {'L', {16, 16, 16, 16, 16, 16, 31}},
    {'M', {17, 27, 21, 21, 17, 17, 17}}, {'N', {17, 17, 25, 21, 19, 17, 17}},
    {'O', {14, 17, 17, 17, 17, 17, 14}}, {'P', {30, 17, 17, 30, 16, 16, 16}},
    {'Q', {14, 17, 17, 17, 21, 18, 13}}, {'R', {30, 17, 17, 30, 20, 18, 17}},
    {'S', {15, 16, 16, 14, 1, 1, 30}},   {'T', {31, 4, 4, 4, 4, 4, 4}},
    {'U', {17, 17, 17, 17, 17, 17, 14}}, {'V', {17, 17, 17, 17, 17, 10, 4}},
    {'W', {17, 17, 17, 21, 21, 21, 10}}, {'X', {17, 17, 10, 4, 10, 17, 17}},
    {'Y', {17, 17, 17, 10, 4, 4, 4}},    {'Z', {31, 1, 2, 4, 8, 16, 31}},
    {'0', {14, 17, 19, 21, 25, 17, 14}}, {'1', {4, 12, 4, 4, 4, 4, 14}},
    {'2', {14, 17, 1, 2, 4, 8, 31}},     {'3', {31, 2, 4, 2, 1, 17, 14}},
    {'4', {2, 6, 10, 18, 31, 2, 2}},     {'5', {31, 16, 30, 1, 1, 17, 14}},
    {'6', {6, 8, 16, 30, 17, 17, 14}},   {'7', {31, 1, 2, 4, 8, 8, 8}},
    {'8', {14, 17, 17, 14, 17, 17, 14}}, {'9', {14, 17, 17, 15, 1, 2, 12}},
    {'-', {0, 0, 0, 31, 0, 0, 0}},       {'.', {0, 0, 0, 0, 0, 12, 12}},
    {'(', {2, 4, 8, 8, 8, 4, 2}},        {')', {8, 4, 2, 2, 2, 4, 8}},
    {',', {0, 0, 0, 0, 12, 4, 8}},       {' ', {0, 0, 0, 0, 0, 0, 0}}};

class Image {
public:
    Image(int width, int height) : width_(width), height_(height), pixels_(width * height, 0) {}

    void set(int x, int y, Colour colour) {
        if (x >= 0 && x < width_ && y >= 0 && y < height_) pixels_[y * width_ + x] = colour;
    }

    void line(int x0, int y0, int x1, int y1, Colour colour) {
        int dx = std::abs(x1 - x0), dy = -std::abs(y1 - y0);
        int sx = x0 < x1 ? 1 : -1, sy = y0 < y1 ? 1 : -1;
        int error = dx + dy;
        for (int guard = 0; guard < 4 * (width_ + height_); ++guard) {
            set(x0, y0, colour);
            if (x0 == x1 && y0 == y1) break;
            int twice = 2 * error;
            if (twice >= dy) { error += dy; x0 += sx; }
            if (twice <= dx) { error += dx; y0 += sy; }
        }
    }

    void text(int x, int y, const std::string& words, int scale) {
        for (char c : words) {
            auto glyph = font.find(static_cast<char>(std::toupper(static_cast<unsigned char>(c))));
            if (glyph != font.end())
                for (int row = 0; row < 7; ++row)
                    for (int column = 0; column < 5; ++column)
                        if (glyph->second[row] & (16 >> column))
                            for (int i = 0; i < scale; ++i)
                                for (int j = 0; j < scale; ++j)
                                    set(x + column * scale + i, y + row * scale + j, ink);
            x += 6 * scale;
        }
    }

    void write_png(const std::string& path) const;

private:
    int width_, height_;
    std::vector<unsigned char> pixels_;
};

std::uint32_t crc32(const std::vector<unsigned char>& data, std::size_t begin) {
    std::uint32_t crc = 0xffffffffu;
    for (std::size_t i = begin; i < data.size(); ++i) {
        crc ^= data[i];
        for (int bit = 0; bit < 8; ++bit) crc = (crc >> 1) ^ (0xedb88320u & (0u - (crc & 1)));
    }
    return ~crc;
}

void put32(std::vector<unsigned char>& out, std::uint32_t value) {
    for (int shift = 24; shift >= 0; shift -= 8) out.push_back((value >> shift) & 0xff);
}

void chunk(std::ofstream& file, const char* type, const std::vector<unsigned char>& data) {
    std::vector<unsigned char> body(type, type + 4);
    body.insert(body.end(), data.begin(), data.end());
    std::vector<unsigned char> out;
    put32(out, static_cast<std::uint32_t>(data.size()));
    out.insert(out.end(), body.begin(), body.end());
    put32(out, crc32(body, 0));
    file.write(reinterpret_cast<const char*>(out.data()), out.size());
}

// Two bits a pixel with a four-colour palette, stored without compression
void Image::write_png(const std::string& path) const {
    std::vector<unsigned char> raw;
    int row_bytes = (width_ + 3) / 4;
    for (int y = 0; y < height_; ++y) {
        raw.push_back(0);
        for (int b = 0; b < row_bytes; ++b) {
            unsigned char packed = 0;
            for (int k = 0; k < 4; ++k) {
                int x = 4 * b + k;
                int value = x < width_ ? pixels_[y * width_ + x] : 0;
                packed |= value << (6 - 2 * k);
            }
            raw.push_back(packed);
        }
    }

    // wrap the rows in a zlib stream of stored blocks
    std::vector<unsigned char> zlib{0x78, 0x01};
    for (std::size_t at = 0; at < raw.size(); at += 65535) {
        std::size_t length = std::min<std::size_t>(65535, raw.size() - at);
        zlib.push_back(at + length == raw.size() ? 1 : 0);
        zlib.push_back(length & 0xff);
        zlib.push_back(length >> 8);
        zlib.push_back(~length & 0xff);
        zlib.push_back((~length >> 8) & 0xff);
        zlib.insert(zlib.end(), raw.begin() + at, raw.begin() + at + length);
    }
    std::uint32_t a = 1, b = 0;
    for (unsigned char byte : raw) {
        a = (a + byte) % 65521;
        b = (b + a) % 65521;
    }
    put32(zlib, (b << 16) | a);

    std::ofstream file(path, std::ios::binary);
    if (!file) throw lane::InputError(path + ": cannot write");
    const unsigned char signature[] = {0x89, 'P', 'N', 'G', 0x0d, 0x0a, 0x1a, 0x0a};
    file.write(reinterpret_cast<const char*>(signature), sizeof signature);

    std::vector<unsigned char> header;
    put32(header, width_);
    put32(header, height_);
    header.insert(header.end(), {2, 3, 0, 0, 0});
    chunk(file, "IHDR", header);
    chunk(file, "PLTE", {255, 255, 255, 30, 70, 160, 200, 200, 200, 0, 0, 0});
    chunk(file, "IDAT", zlib);
    chunk(file, "IEND", {});
    if (!file) throw lane::InputError(path + ": write failed");
}

}  // namespace

int main(int argc, char** argv) {
    try {
        auto options = lane::parse_options(
            argc, argv, {"table", "column", "sent", "from", "to", "delay", "title", "out"});
        lane::Table table = lane::read_table(options.text("table"));
        const auto& t = table.time();
        const auto& v = table.column(options.text("column"));
        lane::SentList sent = lane::read_sent(options.text("sent"));
        double from = options.number("from");
        double to = options.number("to");
        double delay = options.number("delay");
        double ui = sent.ui;
        if (!(to > from)) throw lane::InputError("--to must follow --from");

        // fold two UI around the eye centre
        double reference = sent.times[0] + delay;
        auto fold = [&](double time) {
            double u = time - reference;
            return u - 2 * ui * std::floor((u + ui) / (2 * ui));
        };

        // scale the axes in 50 mV steps
        double low = 0, high = 0;
        for (std::size_t i = 0; i < t.size(); ++i)
            if (t[i] >= from && t[i] <= to) {
                low = std::min(low, v[i]);
                high = std::max(high, v[i]);
            }
        low = 0.05 * std::floor(low / 0.05 - 0.5);
        high = 0.05 * std::ceil(high / 0.05 + 0.5);

        const int width = 560, height = 360, left = 70, right = 16, top = 36, bottom = 44;
        Image image(width, height);
        int plot_width = width - left - right, plot_height = height - top - bottom;
        auto x_of = [&](double phase) {
            return left + static_cast<int>(std::lround((phase + ui) / (2 * ui) * plot_width));
        };
        auto y_of = [&](double volts) {
            return top + static_cast<int>(std::lround((high - volts) / (high - low) * plot_height));
        };

        // draw the grid and labels
        for (double volts = low; volts <= high + 1e-9; volts += 0.05) {
            int y = y_of(volts);
            image.line(left, y, width - right, y, grid);
            char label[16];
            std::snprintf(label, sizeof label, "%d", static_cast<int>(std::lround(volts * 1e3)));
            image.text(left - 8 - 12 * static_cast<int>(std::string(label).size()), y - 7, label, 2);
        }
        for (int quarter = 0; quarter <= 8; ++quarter) {
            double phase = -ui + quarter * ui / 4;
            int x = x_of(phase);
            image.line(x, top, x, height - bottom, grid);
            if (quarter % 2 == 0) {
                char label[16];
                std::snprintf(label, sizeof label, "%d", static_cast<int>(std::lround(phase * 1e12)));
                image.text(x - 6 * static_cast<int>(std::string(label).size()), height - bottom + 6,
                           label, 2);
            }
        }
        image.text(left, 8, options.text("title"), 2);
        image.text(8, 8, "MV", 2);
        image.text(width - right - 12 * 9, height - 18, "TIME (PS)", 2);

        // draw the traces
        int traces = 0;
        for (std::size_t i = 1; i < t.size(); ++i) {
            if (t[i - 1] < from || t[i] > to) continue;
            double p0 = fold(t[i - 1]), p1 = fold(t[i]);
            if (p1 < p0) continue;
            image.line(x_of(p0), y_of(v[i - 1]), x_of(p1), y_of(v[i]), trace);
            ++traces;
        }
        if (traces == 0) throw lane::InputError("no waveform inside the window");

        image.write_png(options.text("out"));
        std::printf("eye_plot_segments = %d\n", traces);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lane_eye_plot: " << error.what() << "\n" << usage;
        return 2;
    }
}
