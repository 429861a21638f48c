* TRIM WORD
* The PMU's trim register at vddd level through kit buffers. The deck sets trim_code; 256 is the
* middle of the range, no correction. A deck may also rewrite the word to sleep_code at
* word_change, which the PMU may do only while the macro sleeps.
.param sleep_code = {trim_code}
.param word_change = 1
vtrim_word8 trim_word8 0 pwl(0 {vddd * (floor(trim_code / 256) - 2 * floor(trim_code / 512))} {word_change} {vddd * (floor(trim_code / 256) - 2 * floor(trim_code / 512))} {word_change+1n} {vddd * (floor(sleep_code / 256) - 2 * floor(sleep_code / 512))})
vtrim_word7 trim_word7 0 pwl(0 {vddd * (floor(trim_code / 128) - 2 * floor(trim_code / 256))} {word_change} {vddd * (floor(trim_code / 128) - 2 * floor(trim_code / 256))} {word_change+1n} {vddd * (floor(sleep_code / 128) - 2 * floor(sleep_code / 256))})
vtrim_word6 trim_word6 0 pwl(0 {vddd * (floor(trim_code / 64) - 2 * floor(trim_code / 128))} {word_change} {vddd * (floor(trim_code / 64) - 2 * floor(trim_code / 128))} {word_change+1n} {vddd * (floor(sleep_code / 64) - 2 * floor(sleep_code / 128))})
vtrim_word5 trim_word5 0 pwl(0 {vddd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))} {word_change} {vddd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))} {word_change+1n} {vddd * (floor(sleep_code / 32) - 2 * floor(sleep_code / 64))})
vtrim_word4 trim_word4 0 pwl(0 {vddd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))} {word_change} {vddd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))} {word_change+1n} {vddd * (floor(sleep_code / 16) - 2 * floor(sleep_code / 32))})
vtrim_word3 trim_word3 0 pwl(0 {vddd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))} {word_change} {vddd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))} {word_change+1n} {vddd * (floor(sleep_code / 8) - 2 * floor(sleep_code / 16))})
vtrim_word2 trim_word2 0 pwl(0 {vddd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))} {word_change} {vddd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))} {word_change+1n} {vddd * (floor(sleep_code / 4) - 2 * floor(sleep_code / 8))})
vtrim_word1 trim_word1 0 pwl(0 {vddd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))} {word_change} {vddd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))} {word_change+1n} {vddd * (floor(sleep_code / 2) - 2 * floor(sleep_code / 4))})
vtrim_word0 trim_word0 0 pwl(0 {vddd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))} {word_change} {vddd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))} {word_change+1n} {vddd * (floor(sleep_code / 1) - 2 * floor(sleep_code / 2))})
xtrim_driver8 trim[8] trim_word8 vddd 0 sg13g2_buf_1
xtrim_driver7 trim[7] trim_word7 vddd 0 sg13g2_buf_1
xtrim_driver6 trim[6] trim_word6 vddd 0 sg13g2_buf_1
xtrim_driver5 trim[5] trim_word5 vddd 0 sg13g2_buf_1
xtrim_driver4 trim[4] trim_word4 vddd 0 sg13g2_buf_1
xtrim_driver3 trim[3] trim_word3 vddd 0 sg13g2_buf_1
xtrim_driver2 trim[2] trim_word2 vddd 0 sg13g2_buf_1
xtrim_driver1 trim[1] trim_word1 vddd 0 sg13g2_buf_1
xtrim_driver0 trim[0] trim_word0 vddd 0 sg13g2_buf_1
