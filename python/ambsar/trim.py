"""Gain trim: the 5-bit word that puts the 255th transition nearest 51.0 uA."""

WORDS = 32
NOMINAL = 16
STEP = 1 / 256


def search(is_low, words=WORDS):
    """Successive approximation for t_f, the largest word whose T255 still lies at or below 51.0 uA.

    is_low(t) is one conversion at Iin = 51.0 uA giving code 255, so T255(t) <= 51.0 uA; raising t raises T255.
    Returns t_f and the words tried in order. A t_f of 0 also stands for 'even word 0 is high'.
    """
    bits = (words - 1).bit_length()
    if 1 << bits != words:
        raise ValueError("the word count must be a power of two")
    word = 0
    tried = []
    for bit in reversed(range(bits)):
        trial = word | 1 << bit
        tried.append(trial)
        if is_low(trial):
            word = trial
    return word, tried


def nearer(low_word, upper_within_half_step, words=WORDS):
    """Keep the nearer of t_f and t_f + 1 by T255.

    upper_within_half_step(t) is one conversion at word t with Iin = 51.0 uA plus half a trim step: code 255
    there means T255(t) lies within half a step above 51.0 uA, so t is nearer than t - 1.
    """
    upper = low_word + 1
    if upper >= words:
        return low_word
    return upper if upper_within_half_step(upper) else low_word


def trim(is_low, upper_within_half_step, words=WORDS):
    """The searched word, ending on the nearer of the bracketing pair."""
    low_word, tried = search(is_low, words)
    return nearer(low_word, upper_within_half_step, words), tried
