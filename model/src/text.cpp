#include "jelvar/text.hpp"

#include <cctype>
#include <sstream>

namespace jelvar {

std::string lower_case(std::string text)
{
    for (char& c : text)
        c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> out;
    std::string word;
    while (in >> word)
        out.push_back(word);
    return out;
}

}  // namespace jelvar
