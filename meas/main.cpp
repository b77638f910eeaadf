// Measurement tool
#include "cli.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    std::ios::sync_with_stdio(false);
    const std::vector<std::string> words(argv + 1, argv + argc);
    const int status = run(words, std::cout, std::cerr);
    std::cout.flush();
    if (!std::cout)
        return 1;
    return status;
}
